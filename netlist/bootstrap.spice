* Bootstrapped NMOS switch, written apart from the layout
* IN is the side whose voltage the gate tracks; ON high closes the switch.
.subckt bootstrap IN OUT ON GATE VDD VSS

* control: ONB, and OND one stage later
XINN ONB ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 m=6
XINP ONB ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=6
XD1N OND ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
XD1P OND ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2

* switch, input sense and bottom-plate lift, in the isolated p-well at BOT
XSW OUT GATE IN BOT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4
XSENSE IN GATE BOT BOT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6
XLIFT IN OND BOT BOT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=3

* boot capacitor, inversion-mode nfet in the same p-well
XCAP BOT TOP BOT BOT sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=32

* gate lifted towards VDD as soon as the cascode node is parked
XPRE VDD CASC GATE BOT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2

* bottom plate reset
XRESET BOT ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1

* gate pulled down to VSS through a cascode, parked at VDD while on
XCASC GATE VDD CASC BOT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=3
XOFF CASC ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=3
XPARK CASC ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2

* gate of the pass device: pulled down through a cascode by ON, kicked by ONB,
* and held by a floating inverter
XRC XG VDD XRS BOT sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4
XREL XRS ON BOT BOT sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4
XTRACK XG GATE BOT BOT sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=1
XKEEP XG GATE TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=1
XKICK XG ONB sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1

* boosted n-well at TOP; the charge device is regular-threshold because an
* LVT one leaks the boot charge away at ff and 125 C
XCHG VDD GATE TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
XPASS GATE XG TOP TOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=8
.ends bootstrap
