* One side's capacitor array: four units of four 175 fF sub-units in common centroid, in a ring of dummies
* SUM is the summing node (top plates), B1 to B4 the switch side of C1 to C4, DUM ties the dummies
.subckt capdac SUM B1 B2 B3 B4 DUM
XC1A SUM B1 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC1B SUM B1 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC1C SUM B1 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC1D SUM B1 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC2A SUM B2 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC2B SUM B2 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC2C SUM B2 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC2D SUM B2 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC3A SUM B3 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC3B SUM B3 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC3C SUM B3 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC3D SUM B3 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC4A SUM B4 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC4B SUM B4 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC4C SUM B4 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
XC4D SUM B4 sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1
* twenty dummies, both plates on DUM
XDUMMY DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=20
.ends capdac
