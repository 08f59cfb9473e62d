* Section A: lower section at 0.8365 f0, peak gain 2.063

.subckt biquad_a in_p in_n bp_p bp_n lp_p lp_n vbn vbp vcm vcmfb_bp vcmfb_lp en2 en1 en0 vdd vss

* forward pair, Y and X across the band-pass nodes, Z into the low-pass nodes
xf1 bp_p bp_n lp_p vbn vbp vcasn vcasp vcmfb_lp en2 en1 en0 vdd vss cccii_bank zratio=1
xf2 bp_n bp_p lp_n vbn vbp vcasn vcasp vcmfb_lp en2 en1 en0 vdd vss cccii_bank zratio=1

* feedback pair, tied X halves the gain, Z ratio 2 restores it
xb1 lp_p xfb bp_n vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2
xb2 lp_n xfb bp_p vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2

* input pair, Z ratio twice the peak gain, raised 9 % for the input coupling and Q losses. The unit
* slice cannot take 4.5 as whole fingers and has 4, so the 6 MHz band (1 + 2 units) runs at 4.33,
* where the channel measured 0.2 to 0.4 dB above the other bands.
xi1 in_p xin bp_p vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank_split zratio=4.5 zratio1=4
xi2 in_n xin bp_n vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank_split zratio=4.5 zratio1=4

* integrator capacitors, floating, less the 73 fF that each CMFB's averaging capacitors put across its pair
xcbp bp_p bp_n cap_cmim w=98.74u l=98.74u
xclp lpc_p lpc_n cap_cmim w=31.52u l=31.52u

* lead resistors with C_LP against the slices' excess phase
xrlp lp_p lpc_p vss rppd w=1u l=2.7u b=0 m=1
xrln lp_n lpc_n vss rppd w=1u l=2.7u b=0 m=1

* tied X nodes held down for the follower loops, each through a series resistor whose zero
* below the loops' crossing keeps their phase margin in the 12 MHz band
xcxf xfbr vss cap_cmim w=22.3u l=22.3u
xrxf xfb xfbr vss rppd w=1u l=5.5u b=0 m=1
xcxi xinr vss cap_cmim w=22.3u l=22.3u
xrxi xin xinr vss rppd w=1u l=5.5u b=0 m=1

* cascode gate lines
xcas vbn vbp vcm vcasn vcasp vdd vss cascode_bias

* estimated wire loads
cwbp1 bp_p vss 30f
cwbp2 bp_n vss 30f
cwlp1 lp_p vss 30f
cwlp2 lp_n vss 30f
cwvbn vbn vss 60f
cwvbp vbp vss 60f
cwfb1 vcmfb_bp vss 60f
cwfb2 vcmfb_lp vss 60f

.ends

.subckt section_a in_p in_n bp_p bp_n vbn vbp vcm en2 en1 en0 vdd vss
xcore in_p in_n bp_p bp_n lp_p lp_n vbn vbp vcm vcmfb_bp vcmfb_lp en2 en1 en0 vdd vss biquad_a

* common-mode feedback of each node pair
xcmbp bp_p bp_n vcm vcmfb_bp vbn vdd vss cmfb
xcmlp lp_p lp_n vcm vcmfb_lp vbn vdd vss cmfb

.ends
