* Single-pole stand-in for the op-amp, for the bench tests: gm into R and C, outputs
* split about VCM by ideal sources behind 100 ohm, VCMI a fixed 0.3 V. Parameters gm, r and c.
.subckt opamp INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS gm=1m r=10meg c=0.44p
vcmi VCMI VSS 0.3
gx 0 x INP INN {gm}
rx x 0 {r}
cx x 0 {c}
eop op VCM x 0 0.5
eon on VCM x 0 -0.5
rop op OUTP 100
ron on OUTN 100
rb IBIAS VSS 1k
rdd VDD VSS 1meg
.ends opamp
