.subckt quantizer up un x1p x1n x2p x2n plus plusb belowb minus hp ln p2 p2b p2d test strobe vrefp vrefn vcm vdd vss

* threshold at +0.5 FS
xsummerhigh up un x1p x1n x2p x2n highp highn p2 p2b p2d uselect uselectb vrefn vrefp vcm vdd vss summer
xcomparehigh highp highn hp hn plus plusb strobe p2b vdd vss strongarm

* threshold at -0.5 FS: inputs crossed, so this comparator decides y < -0.5 FS with the same threshold plate
xsummerlow un up x1n x1p x2n x2p lowp lown p2 p2b p2d uselect uselectb vrefn vrefp vcm vdd vss summer
xcomparelow lowp lown ln lp below belowb strobe p2b vdd vss strongarm

* legal code: both comparators set reads +1 at the pins and in the dac
xcode plus belowb minus vdd vss quantizer_code

* u branch of both summers, off in p2d and in test mode
* minimum sizes: eight switch gates, changed once a cycle
xmselectna uselect p2d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmselectnb uselect test vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmselectpa selectmid p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmselectpb uselect test selectmid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmselectbn uselectb uselect vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmselectbp uselectb uselect vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring
cwireplus plus vss 20f
cwireselect uselect vss 10f
cwireselectb uselectb vss 10f
.ends quantizer

* minus only when the high comparator is not set
.subckt quantizer_code plus belowb minus vdd vss
* 1 and 2 um series pull-up: the pin, the dac decode and 40 fF under 1 ns at ss_cold
xmminusna minus belowb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmminusnb minus plus vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmminuspa minusmid plus vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmminuspb minus belowb minusmid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring
cwireminus minus vss 20f
.ends quantizer_code
