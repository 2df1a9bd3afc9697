* detector body without the transimpedance parameter
xsrc tp tn 0 tia_source amp=2u
