* Flash comparator, threshold +75 mV, written apart from the layout
* OUTP goes high in PHI2 when INP - INN, sampled as PHI1E falls, is above
* (2 x 9/16 - 1) (VREFP - VREFN). OUTP, OUTN and DONE are low while PHI1 is high.
* GP and GN are the bootstrapped gate lines of the input switches.
.subckt comparator_75 INP INN GP GN VREFP VREFN PHI1 PHI1E PHI2 STROBE OUTP OUTN DONE VDD VSS

* sampling capacitors: 9 units to VREFP and 7 to VREFN on the P side, mirrored on the N side
XCPA TOPP BPA sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=9
XCPB TOPP BPB sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7
XCNA TOPN BNA sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=9
XCNB TOPN BNB sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7

* input switches on the bootstrapped lines
XSPA BPA GP INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
XSPB BPB GP INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
XSNA BNA GN INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
XSNB BNB GN INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1

* reference switches: VREFP through a PMOS, VREFN through an NMOS
XRPA BPA PHI2B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=16
XRPB BPB PHI2 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4
XRNA BNA PHI2 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=12
XRNB BNB PHI2B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4

* top-plate reset to VDD, released at PHI1E
XTP TOPP PHI1EB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XTN TOPN PHI1EB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1

* clock inverters
XI1N PHI1EB PHI1E VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XI1P PHI1EB PHI1E VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XI2N PHI2B PHI2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
XI2P PHI2B PHI2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4
XI3N STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
XI3P STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2

* double-tail latch, first stage: input pair on the top plates, D1 and D2 reset high
* Each matched pair is drawn interdigitated with an off dummy at each end; the dummies
* are the lines whose gate and source are on the rail. The input pair is two pairs with
* their roles exchanged, so that D1 and D2 each carry two dummies.
XT1 TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=1
XM1 D1 TOPP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
XM2 D2 TOPN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
XMD1 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2
XMD2 D2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2
XR1 D1 STROBE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XR2 D2 STROBE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2

* second stage: LP and LN held low by D1 and D2, then cross-coupled from the PMOS tail
XT2 T2 STROBEB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=12
XMP LP LN T2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=2
XMN LN LP T2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=2
XMD LP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=2
XNP LP LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2
XNN LN LP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2
XND LN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2
XDP LP D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2
XDN LN D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2
XDD LP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2

* SR latch, set by LP or LN and cleared while PHI1 is high:
* QPB = not (LP or (QP and PHI1B)), QP = not QPB, and the same for N
XI4N PHI1B PHI1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XI4P PHI1B PHI1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSP1 QPB LP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1
XSP2 QPB QP HP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XSP3 HP PHI1B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XSP4 QPB LP KP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSP5 KP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSP6 KP PHI1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSP7 QP QPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XSP8 QP QPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSN1 QNB LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1
XSN2 QNB QN HN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XSN3 HN PHI1B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XSN4 QNB LN KN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSN5 KN QN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSN6 KN PHI1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1
XSN7 QN QNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1
XSN8 QN QNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1

* decided flag: DONE = QP or QN = not (QPB and QNB)
XF1 DONE QPB XF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
XF2 XF QNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
XF3 DONE QPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XF4 DONE QNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2

* outputs
XBP1 OUTP QPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
XBP2 OUTP QPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XBN1 OUTN QNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
XBN2 OUTN QNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
.ends comparator_75
