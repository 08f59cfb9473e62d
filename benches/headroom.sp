* Headroom of every signal-path device class, 12 MHz band banks on the real bias lines, nodes at vcm and at the peak swing

.param trim_code=16 swing=0

vdd vdd 0 {vdd}
vss vss 0 0
vt4 t4 0 {vdd*floor(trim_code/16)}
vt3 t3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vt2 t2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vt1 t1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0 t0 0 {vdd*(trim_code-2*floor(trim_code/2))}

xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop
xcas vbn vbp vcm vcasn vcasp vdd vss cascode_bias
vcf vcmfb 0 0.45

* one bank of each Z ratio in the 12 MHz band (en 110), Y up and X down by the swing, Z either way
ey y 0 vol='v(vcm) + swing'
ex x 0 vol='v(vcm) - swing'
ezp zp 0 vol='v(vcm) + swing'
ezn zn 0 vol='v(vcm) - swing'
xf y x zp vbn vbp vcasn vcasp vcmfb vdd vdd 0 vdd vss cccii_bank zratio=1
xb y x zn vbn vbp vcasn vcasp vcmfb vdd vdd 0 vdd vss cccii_bank zratio=2
xi y x zp vbn vbp vcasn vcasp vcmfb vdd vdd 0 vdd vss cccii_bank_split zratio=4.5 zratio1=4

.include ../cells/bias_loop.spice
.include ../cells/cccii_bank.spice
* the design's bias voltages at tt, the same at every corner
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.nodeset v(xbias.xcore.kick)=0 v(xbias.xcore.iref)=0.555 v(xbias.xcore.nbias)=0.34 v(xbias.xcore.vcasn)=0.653 v(xbias.xcore.vcasp)=0.353
.nodeset v(xbias.xcore.xrep.d1)=0.6 v(xbias.xcore.xrep.d2)=0.68 v(xbias.xcore.xrep.src)=0.234 v(vcasn)=0.653 v(vcasp)=0.353

* The peak swing for a 30 mV input is 52 mV per side on the low-pass nodes, the largest of any node.
.control
set num_threads=1
* In sign-off this deck runs through benches/staging.py, which finds the operating point in stages and
* drops the optran lines. Run on its own, every operating point is a transient of 80 us (optran), which
* covers the 13 us input coupling and the common-mode loops, and reset restores the default.
foreach s 0 0.052 -0.052
  alterparam swing = $s
  reset
  optran 0 0 0 100n 80u 0
  op
  echo "case swing = $s"
  foreach bank xf xb xi
    foreach unit x4 x2
      foreach d xmy xmx xmt xmn2 xmnc2 xmx2 xmxc2 xmz2 xmzc2 xmcn
        print @n.{$bank}.{$unit}.{$d}.nsg13_lv_nmos[vsat]
      end
      foreach d xmd1 xmdc1 xmd2 xmdc2 xmf2 xmfc2 xmx1 xmxc1 xmz1 xmzc1 xmcp
        print @n.{$bank}.{$unit}.{$d}.nsg13_lv_pmos[vsat]
      end
    end
  end
end
.endc

.end
