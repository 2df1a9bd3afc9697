* TIA OUTPUT EMULATOR
* amp is the photocurrent p-p (A), turned into volts by the 100 kohm transimpedance.
* mean=1: tone amp/2 (1 - cos) from t0, so the mean steps with the burst and the tone starts at its trough.
* mean=0: tone amp/2 sin from t0, no step. ramp>0: the amplitude rises linearly from 0 to amp over
* ramp and falls back to 0 over the next ramp (a triangle for threshold searches).
.subckt tia_source outp outn vss amp=1u t0=0 mean=0 ramp=0 freq=10meg cm_step=0 t_cm=1 ripple=0 t_ripple=1 rt=100k
.param pi2={2*3.141592653589793}
bdiff diff vss v = {rt*amp} * ((time > {t0}) ? 1 : 0)
+ * ({ramp} > 0 ? max(0, min((time - {t0}) / ({ramp} + 1e-30), 2 - (time - {t0}) / ({ramp} + 1e-30))) : 1)
+ * ({mean} > 0.5 ? 0.5 * (1 - cos({pi2*freq} * (time - {t0}))) : 0.5 * sin({pi2*freq} * (time - {t0})))
bcm cm vss v = 0.45 + {cm_step} * max(0, min(1, (time - {t_cm}) / 1n))
+ + ((time > {t_ripple}) ? {ripple} * sin({pi2*50e6} * (time - {t_ripple})) : 0)
bp srcp vss v = v(cm) + 0.5 * v(diff)
bn srcn vss v = v(cm) - 0.5 * v(diff)
rp srcp outp 2k
rn srcn outn 2k
.ends tia_source

* THRESHOLD STAND-IN
* I_thr into vthp and out of vthn with an rppd string between; L from the tt table line
* (507.8 ohm/um plus 140 ohm of contacts at W 0.5 um).
.subckt threshold_standin vthp vthn pd vss ithr=5u r=6.6k
bsrc vss vthp i = {ithr} / (1 + exp((v(pd) - 0.5) / 0.02))
bsnk vthn vss i = {ithr} / (1 + exp((v(pd) - 0.5) / 0.02))
xr vthp vthn vss rppd w=0.5u l={(r - 140) / 507.8 * 1u}
.ends threshold_standin

* BIAS STAND-IN
* 5 uA sunk from ib, off while pd is high
.subckt bias_standin ib pd vss ibias=5u
bsnk ib vss i = {ibias} / (1 + exp((v(pd) - 0.5) / 0.02))
.ends bias_standin
