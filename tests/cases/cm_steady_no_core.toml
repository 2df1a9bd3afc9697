[[cell]]
name = "bias"
schematic = ["netlist/sizes.spice", "netlist/bias.spice"]
