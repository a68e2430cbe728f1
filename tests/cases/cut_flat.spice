* flat amplifier loop as an extraction writes it: split fingers, swapped drains, a shorted dummy
.subckt loop x1p x1n p2 vbp vdd vss
X1 fold1 sump tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.6
X2 tail sump fold1 tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.6
X3 fold2 sumn tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.6
X4 vdd vbp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X6 sump p2 rn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 sump x1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 sumn x1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 x1p fold1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X10 x1n fold2 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw1 sump sumn 1.2e-15
Cw2 sump vss 3e-15
.ends loop
