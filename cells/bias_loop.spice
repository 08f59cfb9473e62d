* Constant-gm bias loop: replica array, trim string, error amplifier, start-up, vcm reference

.subckt bias_loop vbn vbp vcm trim4 trim3 trim2 trim1 trim0 vdd vss
xcore vbn vbn vbp vcm trim4 trim3 trim2 trim1 trim0 vdd vss bias_core
.ends

* the amplifier's output is its own port so that a testbench can open the loop there
.subckt bias_core drive vbn vbp vcm trim4 trim3 trim2 trim1 trim0 vdd vss

* the amplifier servos vbn until the drop from vcm to the replica's X port equals the string's drop to the tap
xcas vbn vbp vcm vcasn vcasp vdd vss cascode_bias
xrep vcm x vbn vcasp vcasn vbp iref sense vdd vss replica
xtrim vcm tap iref trim4 trim3 trim2 trim1 trim0 vdd vss trim_res
xamp tap x drive nbias kick vdd vss bias_amp
xstart vbn vbp sense x vcm nbias kick vdd vss startup
xvcm vcm nbias vdd vss vcm_ref

* tail line decoupling, about 2 pF
xcdn vbn vss cap_cmim w=36u l=36u m=1

* estimated wire loads, 0.2 fF per um
cwx x vss 20f
cwtap tap vss 20f
cwref iref vss 20f
cwsns sense vss 10f
cwkick kick vss 20f
cwnb nbias vss 10f
cwcasp vcasp vss 20f
cwcasn vcasn vss 5f
cwvbn vbn vss 40f
cwvbp vbp vss 20f
cwvcm vcm vss 40f

.ends
