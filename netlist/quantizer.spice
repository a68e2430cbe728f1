.subckt quantizer up un x1p x1n x2p x2n plus plusb belowb minus hp ln p2 p2b p2d test strobe vrefp vrefn vcm vdd vss

* threshold at +0.5 FS
xsummerhigh up un x1p x1n x2p x2n highp highn p2 p2b p2d uselect uselectb vrefn vrefp vcm vdd vss summer
xcomparehigh highp highn hp hn high highb strobe p2b vdd vss strongarm

* threshold at -0.5 FS: inputs crossed, so this comparator decides y < -0.5 FS with the same threshold plate
xsummerlow un up x1n x1p x2n x2p lowp lown p2 p2b p2d uselect uselectb vrefn vrefp vcm vdd vss summer
xcomparelow lowp lown ln lp low lowb strobe p2b vdd vss strongarm

* legal code: both comparators set reads +1 at the pins and in the dac
xcode high highb low plus plusb belowb minus vdd vss quantizer_code

* u branch of both summers, off in p2d and in test mode
* minimum sizes: eight switch gates, changed once a cycle
xmselectna uselect p2d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmselectnb uselect test vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmselectpa selectmid p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmselectpb uselect test selectmid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmselectbn uselectb uselect vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmselectbp uselectb uselect vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring
cwireselect uselect vss 10f
cwireselectb uselectb vss 10f
.ends quantizer

* drivers of the code lines behind the output latches: the pins and the drawn dac decode, about 350 fF a line
* minus only when the high comparator is not set and the low one is
.subckt quantizer_code high highb low plus plusb belowb minus vdd vss

* 4 and 8 um: 350 fF to half of vdd in 0.2 ns after the latch at ff_hot
xmplusn plus highb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmplusp plus highb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmplusbn plusb high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmplusbp plusb high vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbelowbn belowb low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbelowbp belowb low vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmminusn minus notminus vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmminusp minus notminus vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 2 um series pull-down and 1.5 um pull-ups: one driver gate, as fast as the latch
xmnotminusna notminus highb notminusmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnotminusnb notminusmid low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnotminuspa notminus highb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnotminuspb notminus low vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wiring: latch to driver, and driver to the edge of the quantizer
cwirehigh high vss 3f
cwirehighb highb vss 3f
cwirelow low vss 3f
cwirenotminus notminus vss 2f
cwireplus plus vss 10f
cwireplusb plusb vss 10f
cwirebelowb belowb vss 10f
cwireminus minus vss 10f
.ends quantizer_code
