* Section B: upper section at 1.1955 f0, unity peak gain

.subckt biquad_b in_p in_n bp_p bp_n lp_p lp_n vbn vbp vcm vcmfb_bp vcmfb_lp en2 en1 en0 vdd vss

* forward pair, Y and X across the band-pass nodes, Z into the low-pass nodes
xf1 bp_p bp_n lp_p vbn vbp vcasn vcasp vcmfb_lp en2 en1 en0 vdd vss cccii_bank zratio=1
xf2 bp_n bp_p lp_n vbn vbp vcasn vcasp vcmfb_lp en2 en1 en0 vdd vss cccii_bank zratio=1

* feedback pair, tied X halves the gain, Z ratio 2 restores it
xb1 lp_p xfb bp_n vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2
xb2 lp_n xfb bp_p vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2

* input pair, Z ratio twice the peak gain
xi1 in_p xin bp_p vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2.0
xi2 in_n xin bp_n vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2.0

* integrator capacitors, floating, less the capacitance that the drawn section and the CMFB's averaging
* capacitors add to their nodes;
* C_BP in two halves whose bottom plates load bp_p and bp_n alike
xcbp1 bp_p bp_n cap_cmim w=38.00u l=89.80u
xcbp2 bp_n bp_p cap_cmim w=38.00u l=89.80u
xclp lpc_p lpc_n cap_cmim w=24.54u l=24.54u

* lead resistors with C_LP against the slices' excess phase, sized on the extracted section
xrlp lp_p lpc_p vss rppd w=1u l=9.9u b=0 m=1
xrln lp_n lpc_n vss rppd w=1u l=9.9u b=0 m=1

* tied X nodes held down for the follower loops, each through a series resistor whose zero
* below the loops' crossing keeps their phase margin in the 12 MHz band; larger here than in
* section A because the drawn wiring of section B adds phase to these loops
xcxf xfbr vss cap_cmim w=27u l=27u
xrxf xfb xfbr vss rppd w=1u l=6u b=0 m=1
xcxi xinr vss cap_cmim w=27u l=27u
xrxi xin xinr vss rppd w=1u l=6u b=0 m=1

* cascode gate lines
xcas vbn vbp vcm vcasn vcasp vdd vss cascode_bias

.ends

.subckt section_b in_p in_n bp_p bp_n vbn vbp vcm en2 en1 en0 vdd vss
xcore in_p in_n bp_p bp_n lp_p lp_n vbn vbp vcm vcmfb_bp vcmfb_lp en2 en1 en0 vdd vss biquad_b

* common-mode feedback of each node pair
xcmbp bp_p bp_n vcm vcmfb_bp vbn vdd vss cmfb
xcmlp lp_p lp_n vcm vcmfb_lp vbn vdd vss cmfb

.ends
