* Op-amp candidates for the hold phase, written apart from any layout
* Ports of every candidate: INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS. OUTP - OUTN = A (INP - INN).
* VCMI is the input common mode that the op-amp makes for the top-plate reset; VCM sets the output
* common mode. Currents are mirrored from IBIAS in fingers of IBIAS / 2: an NMOS finger of wnu / lnu
* and a PMOS finger of wpu / lpu each carry IBIAS / 2 at their diode's density. Sizes in um, cc in fF,
* rz in ohm, ru and rm in kohm. kw1 scales the input pair's width alone (the W/2 variant). Replica devices
* narrower than the kit's 0.42 um are drawn at 0.42 um, off the density they replicate.

* Folded cascode: PMOS pair into NMOS cascodes with a cascoded PMOS load, common-source second stage
.subckt opamp_fc INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS
+ wpu=2 lpu=1 wnu=2 lnu=1 mt=16 m5=4 m8=40
+ w1=4 l1=0.35 m1=8 w3=2 l3=1 w4=4 l4=0.5 m4=4 w6=4 l6=0.5 m6=4 w7=4 l7=0.5 m7=12
+ mcf=8 ksn=3 ksp=3 kw1=1 rm=40 cc=400 rz=1000 ru=50 nra=4 ca=25 wc=2 lc=0.5 mcp=2 mc=4

* bias from IBIAS
XB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2

* cascode gates: a copy of the current source at 1 / ks of its width under a diode at the
* cascode's density, so that the source keeps about the copy's drain voltage at every corner
XB4 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB5 PB5 VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu/ksp} l={lpu} m=2
XB5C VBPC VBPC PB5 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42, w6*m6*2/m5)} l={l6} m=1
XB6 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2
XB7 DB7 VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3/ksn} l={l3} m=2
XB7C VBNC VBNC DB7 VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w4*m4*2/m5)} l={l4} m=1
XB8 VBNC3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2
XB9 DB9 VBNC3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m=2
XB9C VBNC3 VBNC DB9 VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w4*m4*2/m5)} l={l4} m=1

* input pair and tail
XT S VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mt}
X1A FA INP S VDD sky130_fd_pr__pfet_01v8_lvt w={w1*kw1} l={l1} m={m1}
X1B FB INN S VDD sky130_fd_pr__pfet_01v8_lvt w={w1*kw1} l={l1} m={m1}

* folding sinks: mcf fingers set by the common-mode loop, the rest mirrored from XB7's copy;
* fewer controlled fingers lower the loop's gain and move its pole at VCMFB up
X3A FA VBNC3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mt/2+m5-min(mcf, mt/2+m5-1)}
X3B FB VBNC3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mt/2+m5-min(mcf, mt/2+m5-1)}
X3C FA VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={min(mcf, mt/2+m5-1)}
X3D FB VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={min(mcf, mt/2+m5-1)}
X4A XA VBNC FA VSS sky130_fd_pr__nfet_01v8_lvt w={w4} l={l4} m={m4}
X4B XB VBNC FB VSS sky130_fd_pr__nfet_01v8_lvt w={w4} l={l4} m={m4}

* cascoded PMOS load
X5A PA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={m5}
X5B PB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={m5}
X6A XA VBPC PA VDD sky130_fd_pr__pfet_01v8_lvt w={w6} l={l6} m={m6}
X6B XB VBPC PB VDD sky130_fd_pr__pfet_01v8_lvt w={w6} l={l6} m={m6}

* second stage
X7A OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w7} l={l7} m={m7}
X7B OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w7} l={l7} m={m7}
X8A OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={m8}
X8B OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={m8}

* Miller compensation with its zero resistor
XRZA XA ZA VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XRZB XB ZB VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XCCA OUTP ZA sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1
XCCB OUTN ZB sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1

* output common mode divided by 1 + nra / 2 for the PMOS error amplifier, bypassed in the same ratio;
* the 2 kohm/sq poly's voltage-coefficient model let DC sweeps settle on nodes at hundreds of volts,
* so the divider is the linear 300 ohm/sq poly
XRSA OUTP SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSB OUTN SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSC SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}
XCSA OUTP SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSB OUTN SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSC SN VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca*nra/2)} l={sqrt(ca*nra/2)} m=1
XRRA VCM SR VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra/2*1000-717)/997-0.247}
XRRB SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}

* common-mode error amplifier into the folding sinks; the cascode on its diode
* holds the diode at the sinks' drain voltage so that the ratio holds
XCT SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mc}
XC1 VCMFB SN SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC2 CD SR SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC3 DC3 VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mc/2}
XC5 VCMFB VBNC DC3 VSS sky130_fd_pr__nfet_01v8_lvt w={w4} l={l4} m={max(1, floor(m4*mc/2/m5+0.5))}
XC4 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mc/2}

* VCMI replica, a half at IBIAS / 2: the pair's source sits the drop on XRM above a copy of its
* fold node, so the pair keeps a source-drain voltage of IBIAS rm / 2; VCMI clamps at the sink's
* knee when cold
XRT SRP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2
XRM SRP FR VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rm*1000-380)/325)}
XRI VCMI VCMI SRP VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42, w1*m1*2/mt)} l={l1} m=1
XRS VCMI IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=1
XR3 FR VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m=2
XR4 PR VBNC FR VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w4*m4/m5)} l={l4} m=1
XR5 PR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=1
.ends opamp_fc

* Cascoded load: PMOS pair into NMOS cascodes and sinks, common-source second stage (R14)
.subckt opamp_cl INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS
+ wpu=2 lpu=1 wnu=2 lnu=1 mt=16 m8=40
+ w1=4 l1=0.35 m1=8 w3=2 l3=1 w4=4 l4=0.5 m4=4 w7=4 l7=0.5 m7=12
+ ksn=3 kw1=1 rm=40 cc=400 rz=1000 ru=50 nra=4 ca=25 wc=2 lc=0.5 mcp=2 mc=4

* bias from IBIAS
XB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2

* cascode gate: a copy of the sink at 1 / ksn of its width under a diode at the cascode's density
XB6 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2
XB7 DB7 VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3/ksn} l={l3} m=2
XB7C VBNC VBNC DB7 VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w4*m4*4/mt)} l={l4} m=1

* input pair and tail
XT S VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mt}
X1A XA INP S VDD sky130_fd_pr__pfet_01v8_lvt w={w1*kw1} l={l1} m={m1}
X1B XB INN S VDD sky130_fd_pr__pfet_01v8_lvt w={w1*kw1} l={l1} m={m1}

* cascoded NMOS load, set by the common-mode loop
X4A XA VBNC FA VSS sky130_fd_pr__nfet_01v8_lvt w={w4} l={l4} m={m4}
X4B XB VBNC FB VSS sky130_fd_pr__nfet_01v8_lvt w={w4} l={l4} m={m4}
X3A FA VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mt/2}
X3B FB VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mt/2}

* second stage
X7A OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w7} l={l7} m={m7}
X7B OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w7} l={l7} m={m7}
X8A OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={m8}
X8B OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={m8}

* Miller compensation with its zero resistor
XRZA XA ZA VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XRZB XB ZB VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XCCA OUTP ZA sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1
XCCB OUTN ZB sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1

* output common mode divided by 1 + nra / 2, bypassed in the same ratio
XRSA OUTP SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSB OUTN SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSC SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}
XCSA OUTP SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSB OUTN SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSC SN VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca*nra/2)} l={sqrt(ca*nra/2)} m=1
XRRA VCM SR VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra/2*1000-717)/997-0.247}
XRRB SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}

* common-mode error amplifier into the sinks, its diode cascoded as the load is
XCT SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mc}
XC1 VCMFB SN SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC2 CD SR SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC3 DC3 VCMFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mc/2}
XC5 VCMFB VBNC DC3 VSS sky130_fd_pr__nfet_01v8_lvt w={w4} l={l4} m={max(1, floor(m4*mc/mt+0.5))}
XC4 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={mc/2}

* VCMI replica at IBIAS / 2: the pair's drain is the second stage's gate, replicated by XRG at the density of X7A;
* the pair's source sits the drop on XRM above it
XRT SRP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2
XRM SRP GR VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rm*1000-380)/325)}
XRG GR GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w7*m7/m8)} l={l7} m=1
XRI VCMI VCMI SRP VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42, w1*m1*2/mt)} l={l1} m=1
XRS VCMI IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=1
.ends opamp_cl

* Partly cancelling cross-coupled load: PMOS pair into NMOS diodes (m3d fingers) and cross-coupled
* devices (m3x fingers, m3x / m3d at most 0.7); the second stage mirrors the load, so its length is l3
.subckt opamp_xc INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS
+ wpu=2 lpu=1 wnu=2 lnu=1 mt=16
+ w1=4 l1=0.35 m1=8 w3=2 l3=1 m3d=8 m3x=4 m7=40
+ kw1=1 rm=40 cc=400 rz=1000 ru=50 nra=4 ca=25 wc=2 lc=0.5 mcp=2 mc=4

* bias from IBIAS
XB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2

* input pair and tail
XT S VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mt}
X1A XA INP S VDD sky130_fd_pr__pfet_01v8_lvt w={w1*kw1} l={l1} m={m1}
X1B XB INN S VDD sky130_fd_pr__pfet_01v8_lvt w={w1*kw1} l={l1} m={m1}

* diode loads and the cross-coupled part
X3A XA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={m3d}
X3B XB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={m3d}
X3C XA XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={m3x}
X3D XB XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={m3x}

* second stage, its PMOS load set by the common-mode loop
X7A OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={m7}
X7B OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w3} l={l3} m={m7}
X8A OUTP VCMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={max(1, floor(m7*mt/2/(m3d+m3x)+0.5))}
X8B OUTN VCMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={max(1, floor(m7*mt/2/(m3d+m3x)+0.5))}

* Miller compensation with its zero resistor
XRZA XA ZA VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XRZB XB ZB VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XCCA OUTP ZA sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1
XCCB OUTN ZB sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1

* output common mode divided by 1 + nra / 2, bypassed in the same ratio
XRSA OUTP SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSB OUTN SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSC SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}
XCSA OUTP SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSB OUTN SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSC SN VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca*nra/2)} l={sqrt(ca*nra/2)} m=1
XRRA VCM SR VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra/2*1000-717)/997-0.247}
XRRB SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}

* common-mode error amplifier, through an NMOS mirror into the PMOS diode of the load
XCT SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mc}
XC1 VCMN SN SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC2 CD SR SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC3 VCMN VCMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mc/2}
XC4 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mc/2}
XC6 VCMP VCMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mc/2}
XC7 VCMP VCMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mc/2}

* VCMI replica at IBIAS / 2: the pair's drain is a load diode, replicated by XRG at its density;
* the pair's source sits the drop on XRM above it
XRT SRP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2
XRM SRP GR VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rm*1000-380)/325)}
XRG GR GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w3*(m3d+m3x)*2/mt)} l={l3} m=1
XRI VCMI VCMI SRP VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42, w1*m1*2/mt)} l={l1} m=1
XRS VCMI IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=1
.ends opamp_xc

* NMOS first stage: NMOS pair into a cascoded PMOS load set by the common-mode loop, PMOS
* common-source second stage. Its input common mode is high, so the stage's top-plate switches
* are bootstrapped with it.
.subckt opamp_nf INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS
+ wpu=2 lpu=1 wnu=2 lnu=1 mt=16 m8=40
+ w1=4 l1=0.35 m1=8 w6=4 l6=0.5 m6=4 w7=4 l7=0.5 m7=12
+ ksp=3 kw1=1 rm=40 cc=400 rz=1000 ru=50 nra=4 ca=25 wc=2 lc=0.5 mcp=2 mc=4

* bias from IBIAS
XB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=2

* cascode gate: a copy of the load at 1 / ksp of its width under a diode at the cascode's density
XB4 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XB5 PB5 VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu/ksp} l={lpu} m=2
XB5C VBPC VBPC PB5 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42, w6*m6*4/mt)} l={l6} m=1

* input pair and tail
XT S IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mt}
X1A XA INP S VSS sky130_fd_pr__nfet_01v8_lvt w={w1*kw1} l={l1} m={m1}
X1B XB INN S VSS sky130_fd_pr__nfet_01v8_lvt w={w1*kw1} l={l1} m={m1}

* cascoded PMOS load, set by the common-mode loop
X5A PA VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mt/2}
X5B PB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mt/2}
X6A XA VBPC PA VDD sky130_fd_pr__pfet_01v8_lvt w={w6} l={l6} m={m6}
X6B XB VBPC PB VDD sky130_fd_pr__pfet_01v8_lvt w={w6} l={l6} m={m6}

* second stage
X7A OUTP XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w7} l={l7} m={m7}
X7B OUTN XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w7} l={l7} m={m7}
X8A OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={m8}
X8B OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={m8}

* Miller compensation with its zero resistor
XRZA XA ZA VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XRZB XB ZB VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rz-380)/325)}
XCCA OUTP ZA sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1
XCCB OUTN ZB sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2)} l={sqrt(cc/2)} m=1

* output common mode divided by 1 + nra / 2, bypassed in the same ratio
XRSA OUTP SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSB OUTN SN VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra*1000-717)/997-0.247}
XRSC SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}
XCSA OUTP SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSB OUTN SN sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca/2)} l={sqrt(ca/2)} m=1
XCSC SN VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(ca*nra/2)} l={sqrt(ca*nra/2)} m=1
XRRA VCM SR VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*nra/2*1000-717)/997-0.247}
XRRB SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(ru*1000-717)/997-0.247}

* common-mode error amplifier: its reference side through an NMOS mirror into a cascoded PMOS
* diode, which holds the load's source-drain voltage
XCT SC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mc}
XC1 CN SN SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC2 CD SR SC VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} m={mcp}
XC3 CN CN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mc/2}
XC4 CD CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mc/2}
XC6 VCMFB CD VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m={mc/2}
XC7 PC VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m={mc/2}
XC8 VCMFB VBPC PC VDD sky130_fd_pr__pfet_01v8_lvt w={w6} l={l6} m={max(1, floor(m6*mc/mt+0.5))}

* VCMI replica at IBIAS / 2: the pair's drain is the second stage's gate, replicated by XRG;
* the pair's source sits the drop on XRM below it
XRG GR GR VDD VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42, w7*m7/m8)} l={l7} m=1
XRM GR SRN VSS sky130_fd_pr__res_high_po w=1 l={max(0.5, (rm*1000-380)/325)}
XRY SRN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wnu} l={lnu} m=2
XRI VCMI VCMI SRN VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42, w1*m1*2/mt)} l={l1} m=1
XRS VCMI VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l={lpu} m=1
.ends opamp_nf

* the chosen candidate and sizing, written by the study
.include opamp_sizing.spice
