* Common-mode feedback loops of both sections: loop gain by two injections at each vcmfb line, every band

.include lib/channel_drive.spi
vsig sig 0 dc 0

* Each vcmfb line opened by benches/opened_nets.py between its error amplifier and its correction sinks:
* instance path, net, amplifier side, sink side. Every sink gate moves to the sink side, and the amplifier's
* drains, its zero resistor and the line's wiring stay on the amplifier side. Section B is flat as
* extracted, so its lines open in xb itself.
*@open xdut.xa vcmfb_bp drv1 fb1
*@open xdut.xa vcmfb_lp drv2 fb2
*@open xdut.xb vcmfb_bp drv3 fb3
*@open xdut.xb vcmfb_lp drv4 fb4

* probes, sink side positive, and the shunt injections into the sink side
vp1 fb1 drv1 dc 0 ac 0
ii1 0 fb1 dc 0 ac 0
vp2 fb2 drv2 dc 0 ac 0
ii2 0 fb2 dc 0 ac 0
vp3 fb3 drv3 dc 0 ac 0
ii3 0 fb3 dc 0 ac 0
vp4 fb4 drv4 dc 0 ac 0
ii4 0 fb4 dc 0 ac 0

.include ../cells/channel.spice
.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

.end
