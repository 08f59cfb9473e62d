* Constant-gm bias loop: replica, trim string, error amplifier, start-up and vcm reference

.subckt bias_loop vbn vbp vcm trim4 trim3 trim2 trim1 trim0 vdd vss
xcore vbn vbn vbp vcm trim4 trim3 trim2 trim1 trim0 vdd vss bias_core
.ends

* the amplifier's output is its own port so that a testbench can open the loop there
.subckt bias_core drive vbn vbp vcm trim4 trim3 trim2 trim1 trim0 vdd vss

* the amplifier servos vbn until the replica's X-port chord resistance equals the tapped string
xrep vcm x vbn vbp iref sense vdd vss replica
xtrim iref tap vcm trim4 trim3 trim2 trim1 trim0 vdd vss trim_res
xamp x tap drive vbp vdd vss bias_amp
xstart vbn vbp sense vdd vss startup
xvcm vcm vbp vdd vss vcm_ref

* decoupling of the tail line, about 2 pF
xcdn vbn vss cap_cmim w=36u l=36u

* about 2.4 pF from the tap to vcm, so a step of the reference current moves the tap about as fast as x
xctap tap vcm cap_cmim w=40u l=40u

* estimated wire loads, 0.2 fF per um
cwx x vss 20f
cwtap tap vss 20f
cwref iref vss 20f
cwsns sense vss 10f
cwvbn vbn vss 40f
cwvbp vbp vss 20f
cwvcm vcm vss 40f

.ends
