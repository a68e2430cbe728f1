* supply, references and clock driver of the core benches
.include cells.inc

.param vdd=1.8
.option klu
.param period=195.3125n

* supply and references, each through its source resistance and decoupling
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 1n
vrefpsource refp_source 0 1.4
rrefp refp_source vrefp 20
crefp vrefp 0 200p
vrefnsource refn_source 0 0.4
rrefn refn_source vrefn 20
crefn vrefn 0 200p
vcmsource cm_source 0 0.9
rcm cm_source vcm 20
ccm vcm 0 200p
vcmisource cmi_source 0 0.45
rcmi cmi_source vcmi 20
ccmi vcmi 0 200p
ibias vdd ibias 10u

* bench logic supply, kept out of the core's power
vbench vddbench 0 {vdd}

* clock driver output resistance
rclock clock_source clk 100
