* Common-mode error of every node pair with a Z-port imbalance of up to 20 % of its Z bias, every band

* Z ratios that end on one node of each pair; benches/cm_error_post.py checks them against the sections.
* Section A's input bank counts at 4.5 in every band, a little above the 4.33 of its 6 MHz band.
.param nz_abp=6.5 nz_alp=1 nz_bbp=4 nz_blp=1

.include lib/channel_drive.spi
.param units={band==0 ? 2 : band==1 ? 3 : band==2 ? 4 : 6}
vsig sig 0 dc 0

* Nets that the imbalance reaches, brought out of the channel by benches/opened_nets.py: instance path, net,
* outside name. The low-pass nodes are nets of each section, drawn or not.
*@port xdut mid_p abp_p
*@port xdut mid_n abp_n
*@port xdut.xa lp_p alp_p
*@port xdut.xa lp_n alp_n
*@port xdut.xb lp_p blp_p
*@port xdut.xb lp_n blp_n
*@port xdut vbn vbn
*@port xdut vcm vcm

* A unit slice's pair and tail on vbn measure the drain bias of a unit, so the injected imbalance follows
* the bias loop at every corner. Each drain carries half of i(vsense).
vsense vdd sense 0
xsp sense vcm stail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xsn sense vcm stail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xst stail vbn sswitch vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1
xss sswitch vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1

* imbalance into both nodes of every pair: imbalance times 20 % of the Z bias, positive into the node
vimbalance imbalance 0 0
bap vss abp_p i = v(imbalance)*0.2*nz_abp*units*i(vsense)/2
ban vss abp_n i = v(imbalance)*0.2*nz_abp*units*i(vsense)/2
blp vss alp_p i = v(imbalance)*0.2*nz_alp*units*i(vsense)/2
bln vss alp_n i = v(imbalance)*0.2*nz_alp*units*i(vsense)/2
bbp vss out_p i = v(imbalance)*0.2*nz_bbp*units*i(vsense)/2
bbn vss out_n i = v(imbalance)*0.2*nz_bbp*units*i(vsense)/2
bcp vss blp_p i = v(imbalance)*0.2*nz_blp*units*i(vsense)/2
bcn vss blp_n i = v(imbalance)*0.2*nz_blp*units*i(vsense)/2

.include ../cells/channel.spice
.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

.end
