* capdac in the format of signoff extract, for tests/test_extraction.py
* C1 two 4 x 4 um MIMs, C2 one of 4 x 4 and one of 4 x 4.1 um, C3 one line with m=2, C4 a card on two lines
.subckt capdac SUM B1 B2 B3 B4 DUM
X0 SUM B1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 SUM B1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 SUM B2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 SUM B2 sky130_fd_pr__cap_mim_m3_1 l=4.1 w=4
X4 SUM B3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4 m=2
X5 SUM B4 sky130_fd_pr__cap_mim_m3_1
+ l=4 w=4
X6 SUM B4 SKY130_FD_PR__CAP_MIM_M3_1 l = 4 w = 4

* shorted dummy
X7 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 B1 SUM 1.2e-16
Cw1 SUM B2 0.15f
Cw2 B3 SUM 1.3E-16
Cw3 SUM B3 2e-17
Cw4 SUM B4 0.00011p
Cw5 SUM DUM 2.5e-16
Cw6 untied_substrate SUM 4e-16
Cw7 B1 DUM 1e-16
Cw8 B2 untied_substrate 3e-16
Cw9 B1 B2 5e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends capdac
