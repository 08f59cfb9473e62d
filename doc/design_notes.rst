Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures name the run
that showed them.

Wide single-finger devices starve the Z port
--------------------------------------------

The first slice bank pulled the section A band-pass nodes down to 0.2 V, with the CMFB sinks already off.
The Z source half of a 4-unit slice with Z ratio 4.126 was drawn as one 33 um finger, and the kit's PSP
model clamps the width of a single finger, so it carried 24 uA instead of 58 uA. A stand-alone check
(one 33 um finger against eight 4.125 um fingers, tt, 27 C) gave 25.2 uA against 87.4 uA. Every device
wider than about 4 um now has fingers (``ng``), at most about 2 um each.

Long mirror devices lag by 12 to 19 degrees at 14 MHz
-----------------------------------------------------

With PMOS mirrors of W/L 2u/1u and an NMOS diode of 0.5u/2u, section B had Q of 40 in the 12 MHz band.
The slice's transconductance (Z current over Y voltage, X held) lagged by 11.9 degrees at 14 MHz with
Z ratio 1 and by 18.9 degrees with 4.126. The ratio i_z/i_x showed only 0.85 degrees, because X and Z
lag alike, so that ratio is no measure of excess phase. Mirror lengths went to 0.5 um at the same W/L,
which cut the gate area by four, and the slice bench now measures the Z phase against the Y drive.

Z-port output conductance took 15 % of Q
----------------------------------------

With short mirrors the Z port conducted 1.05 uS per unit (Z ratio 1) and 4.8 uS per unit (4.126), two to
five times the Q-loss allowance, and Q came out near 2.45 in every band after the lead resistor was sized.
Cascodes on both halves of the X and Z outputs bring this to 0.19 uS per unit (slice bench, tt). Their
gates come from a small bias cell in each section that follows the mirrors' own thresholds.

Excess phase and Q across the bands
-----------------------------------

After the cascodes, Q rose from 2.84 (4 MHz band) to 3.22 (12 MHz band) in section A and from 2.92 to
3.62 in section B (block run with an ideal tail reference, tt). The lead resistor with C_LP cancels the
part that grows with frequency, and the capacitor ratio takes out the constant Q loss that is left. The
resistors are rppd 1u by 1.9u in section A and 1u by 3u in section B, and sqrt(C_BP/C_LP) is 7 % above
the nominal Q in section A and 8.6 % in section B.

The operating point fails Newton iteration
------------------------------------------

Every operating point of the channel fails plain Newton iteration and both gmin-stepping passes, even
with node sets on all of the bias loop's nodes, and source stepping fails after them. We cut the bias loop
down in a scratch deck to find the cause. Without the start-up cell, dynamic gmin stepping converges in
4 s, but onto a second state with vbn at the supply: once vbn passes about 0.57 V (tt) the replica's
steered drain collapses, x falls below the tap and the amplifier keeps pushing. With a small NMOS diode
on vbn that state goes away and gmin stepping lands on the right point (0.3365 V), so the start-up's latch
is what stops Newton, and the latched high state is a second hazard. Neither is mended yet.

The benches therefore take each operating point as a transient from the node sets (``optran 0 0 0 100n
80u 0`` after every ``reset``). It costs 52 s of CPU time per channel operating point, against 158 s for
the default sequence. Two traps cost time here. With 1 us steps the transient stalled for minutes, and
a node set on the start-up's sense node kept the loop from ever being kicked. The 80 us covers the
input coupling (3 MOhm and 4.4 pF), which starts far from vcm because vcm overshoots to about 1 V during
start-up.

Tanh-shaped clock bursts stopped the transient
----------------------------------------------

The first function and power benches built the 20 MHz clock from a behavioural source,
``0.5*(1+tanh(sin/0.08))`` gated by a PWL burst. Both stopped with "timestep too small" on ``rst_n``, at
12.7 us and 4.6 us. Clocks are now PWL or PULSE sources with 1 ns edges, and every digital input carries
20 fF of pin capacitance. The function bench then ran to the end and met its row (see the README).

The filter stops working at slow_cold, and then everywhere
----------------------------------------------------------

At slow_cold the first build's channel read -47 to -39 dB. Once the slice was redrawn with every copy an
exact multiple of its diode, the channel read -90 to -75 dB at every corner (CI run of the slice commit),
because the bias loop no longer matched it. Its replica was scaled in L and its reference was taken from
the steered drain, so a larger reference current lowered x further and the loop ran away. Two more
faults turned up on the way, each in a scratch transient of the loop alone with a 20 pF tail load.

- The reference current came from copies of the replica's drain 1, which the reference itself steers
  towards, so the loop had positive feedback. It now comes from two sinks on vbn, a quarter of a unit
  tail each, from x and from the bottom of the string.
- With one mirror finger per pair on each drain, the steered drain ran its PMOS fingers out of
  saturation at 1.2 times the servoed tail current, and x never crossed the tap. Two fingers per pair on
  each drain, with 2 of 32 taken for the X port, keep the crossing at vbn 0.338, 0.391 and 0.301 V (tt,
  slow_cold, fast_hot) and x above the tap up to about 0.57 V.
- vcm collapsed whenever vbn overshot, because the vcm buffer sank only 4 uA. Its sink is now 12 uA,
  and the error amplifier is biased from the vcm reference's own diode instead of vbn, which had fed
  its slew current back into vbn.
- At slow_cold the start-up never released. The kick set a tail current whose sense current, 0.78 uA,
  equalled the release threshold. The sense port now has two fingers and the kick diode three tail
  fingers instead of five.

The loop then started at every corner and settled at vcm 0.601, 0.633 and 0.574 V. The channel works
again at tt with the redrawn common-mode feedback. The results by corner are in the README, from the
sign-off run.

The start-up bench stops on the slow ramp
-----------------------------------------

With the 1 us supply ramp the loop settles in 6.84 us at tt and 9.68 us at slow_cold (bench runs on
681ac26, enables held low through the ramp and loaded 0.5 us after it; the controller's reset loads the
band 0 enables, 010, instead). With the 100 us ramp
every run stops with "timestep too small" at a supply near 0.5 V: 40.3 us at tt and 55.0 us at
slow_cold, always reported on en2. We tried reltol 1e-3, the trapezoidal method, gmin 1e-10, 20 fF on
the enable pins and holding the enables low through the ramp, and the run stopped at the same time in
each case.

On be1ca3e the 1 us ramp fails at slow_cold too: the bias loop does not start. From the end of the ramp
vbn climbs and vcm falls, and loading the enables at 1.5 us does not turn them back; at 1.92 us they read
0.77 V and 0.24 V, the latched state of the slow_cold operating points below, and at 1.93 us the run
stops with "timestep too small" (``signoff sim ... startup --corner slow_cold`` on be1ca3e, and a scratch
copy of its deck that prints vbn and vcm). The 100 us ramp stops at 55.0 us in the same run.

We then cut the bench down in scratch decks at tt with the 100 us ramp only, saving the bias loop's nodes.
The stop is the first release of the start-up. At 40.296 us (supply 0.484 V) sense is rising fast through
the inverter's threshold and kick has just begun to fall. With section A alone the run stops at 40.60 us,
with section B alone at 40.71 us, and with a 20 ns step limit the whole deck passes the edge (kick falls at
about 40.45 us). In the failing whole-deck run every resistor reports a voltage beyond its vmax, so the
Newton iterates diverged. en2 is only a bystander. It is tied to the gate capacitance of every slice switch
and comes early in the deck's node order, so it is the node named when the iteration fails. Without the
sections the same kind of stop is reported on xbias.xcore.xcas.sc instead, which is why loading or holding
en2 changed nothing.

The release comes at half a volt because the release threshold (MR1, MR2) and the kick (MKR) are both
mirrored from nbias, whose current scales with the supply less a Vgs. Every current in the start-up and
the kicked replica shrinks together, so sense crosses the threshold as soon as the kicked loop is alive in
weak inversion. The loop cannot regulate there. With the sections removed the deck runs on, and from
41.35 us (0.496 V) the start-up and the loop form a relaxation oscillator with a period of about 0.6 us:
kick releases, the amplifier drives vbn up, vcm falls to 0.1 to 0.2 V, x falls to 0 V, sense dies and kick
fires again. That run stops at 82.6 us (0.99 V) on one of those edges.

The loop alone, with its supply ramped in 1 us and then held, gives the lowest supply at which it
regulates:

=========  ================  ====================================
corner     regulates at      runs into the latched state at
=========  ================  ====================================
tt         0.9 V, 1.0 V      0.8 V
slow_cold  1.0 V             0.9 V
fast_hot   1.0 V             0.8 V, and 0.9 V drifts towards it
=========  ================  ====================================

The latched state (vbn near the supply, vcm 0.1 to 0.25 V, x at 0 V) is the cause. With the sections
connected it is reached even at 1.0 V. Holding kick high through an ideal switch in a scratch deck until
the supply reached 1.0 V, the loop released at 83.4 us (tt) and 87.8 us (slow_cold), ran into the latched
state within 0.6 us, and the run stopped on the next kick edge (84.3 and 89.0 us). With the 1 us ramp
the release comes at the full supply, and there the loop comes back from the same overshoot.

Two mends were not drawn. A release qualified by a supply detector would have to trip between 1.0 V and
1.08 V (95 % of the slow_cold supply) at every corner, and the held-kick runs above show that even 1.0 V
is not enough with the sections. A diode clamp on vbn would fight the amplifier's pull-up M5, which is
mirrored from vbn through MBN and grows with it. The mend must remove the latched state itself (the vcm regulator must source the
cascode-bias sinks up to the largest vbn the amplifier can reach) or let the start-up detect it, for
example by comparing sense with a copy of the replica's tail current instead of the divider current. Neither
is in yet, so the startup row stays open.

We then looked at both mends at tt in scratch decks. For the first we swept vbn with the loop opened at
the amplifier's output (1.2 V, trim code 16, two more cascode-bias cells on vcm standing in for the
sections). The vcm regulator sources at most about 141 uA, and at vbn = 1.2 V vcm sits at 0.144 V. Held at
0.6 V by an ideal source, vcm would have to supply 1.08 mA there. Even with vcm held, the loop keeps a
second crossing. x equals tap at vbn of about 0.36 V (the working point) and again at about 0.64 V, and
above that x stays below tap (0.084 V against 0.216 V at vbn = 1.2 V) because the tails outgrow the
replica's PMOS side and the X port collapses. A stronger regulator would therefore not remove the latched
state, and we did not draw one.

For the second we added a tail copy to the start-up: MRT, one 1u/1u finger on vbn with an always-on
switch (a quarter of a unit tail, like MRS), pulling sense down beside MR1. In the sweep sense stays at
1.11 V at the working point and falls to 0.23 V at vbn = 0.65 V with vcm held, so the detector sees both
forms of the latched state. Two such fingers trip at the working point. With one finger the results were:

===================================================  ==============================================
run                                                   result
===================================================  ==============================================
startup bench at tt, 1 us ramp (signoff sim)         settles in 6.99 us
startup bench at tt, 100 us ramp (signoff sim)       stops at 45.37 us (0.54 V) on the first release
loop alone, 100 us ramp                              first release at 46.9 us, then 430 kick edges,
                                                     stops at 73.03 us (0.88 V)
same, with a PMOS from vcm to x gated by sense       stops at 73.54 us (0.5u/0.5u) and 81.18 us
                                                     (2u/0.5u), still oscillating
===================================================  ==============================================

The detector turns the latch into a faster relaxation oscillation, with a period of about 80 ns below
the supply at which the loop regulates. After every release vbn rises by about 0.1 V although x is above
tap. We take this to be the amplifier's output stage coming out of hold with o1 at ground, but o1 was not
saved. A mend will also have to leave vbn where the kick put it at the release, or let the loop regulate
down to the release supply. Neither was tried, the circuit is unchanged, and slow_cold, fast_hot, the
loop, replica and ac benches were not run for these attempts.

A second round of scratch decks on 4bf59fd confirmed the o1 cause. In the loop alone at tt with the 100 us
ramp, the first release comes at 41.36 us (0.496 V) with x 26 mV above tap, and still vbn climbs from
0.225 V to 0.41 V within 0.6 us while o1 rises from ground to 0.15 V. That run ends latched at the full
supply (vbn 1.2 V, vcm 0.234 V, x 2 mV), where sense still carries 0.6 uA, so the kick never returns.

We then swept vbn with the start-up removed and hold low (tt, loop opened at the amplifier's output) to
find the supply below which the loop has no operating point at all:

======  ===============  ===============  ==================
supply  lower crossing   upper crossing   largest x - tap
======  ===============  ===============  ==================
0.8 V   none             none             -5 mV at vbn 0.38 V
0.9 V   0.355 V          0.49 V           13 mV
1.0 V   0.35 V           0.545 V          37 mV
1.2 V   0.345 V          0.645 V          92 mV
======  ===============  ===============  ==================

At 0.8 V the replica's common source sits at 90 mV with vbn at 0.35 V, so its tails are already in triode
and every release below about 0.85 V runs into the latch whatever the amplifier does. Three circuits
were tried on top of this. Each was simulated in the loop alone (bias_loop.spice with the leaf cells,
100 fF on vbn, vbp and vcm, the bench's tail monitor, uic) and in the startup bench's own deck with the
cells replaced. For the signoff sim rows, circuit 1 was drawn into cells/bias_amp.sch and
cells/startup.sch on 4bf59fd.

1. The amplifier's MHO ties o1 to out during hold instead of grounding it, so M6 runs as a diode beside
   the kick and the output stage comes out of hold at the vbn the kick has set. MKT shrinks from three
   fingers to one, which keeps the kick diode near 1.5 unit tails. MRT, a 1u/1u tail copy on vbn with
   its always-on switch, pulls on sense beside MR1 as before.
2. As 1, with two more inverters after MIP and MIN, so that kick switches sharply at low supply.
3. As 1, with MRT widened to 1.5u.

=====================================  =========================================================
run                                    result
=====================================  =========================================================
1, loop alone, 1 us ramp               settles in 2.42 us (tt), 3.96 us (slow_cold), 4.14 us
                                       (fast_hot)
1, loop alone, 100 us ramp             settles in 6.43 us (tt), 7.82 us (slow_cold), 5.73 us
                                       (fast_hot). kick changes state 103 times at tt (the last
                                       at 0.90 V), releases once at slow_cold (0.88 V) and
                                       changes state 611 times at fast_hot (the last at 1.04 V)
1, startup bench (signoff sim)         1 us ramp 5.87 us (tt), 10.37 us (slow_cold, against 9.68 us
                                       before), 4.12 us (fast_hot). 100 us ramp stops at 56.24 us
                                       (tt, 0.675 V), 75.07 us (slow_cold) and 34.50 us (fast_hot)
1, loop bench at tt (signoff sim)      100.49 to 100.66 degrees
2, loop alone, tt, 100 us ramp         first release at 55.3 us (0.66 V), then kick oscillates
                                       with a period of about 250 ns, stops at 68.06 us (0.82 V)
2, startup deck, tt, 100 us ramp       stops on the first release edge at 54.70 us (0.656 V)
3, loop alone, tt, 100 us ramp         never releases, vbn held at 0.322 V at 1.2 V (the bench's
                                       4.55 us is the steady kicked state)
3, startup deck, tt, 100 us ramp       runs through, releases near 92 us (1.1 V), settles in
                                       10.87 us
=====================================  =========================================================

With the o1 tie the release no longer jerks vbn, and the tail copy catches every later latch, so the
loop alone now ends regulating at every corner. It still releases first near 0.68 V at tt, where it has
no operating point, and kick then oscillates until the supply reaches about 0.9 V. The whole deck stops
on that first release. In the startup bench with circuit 1, sense hangs at the inverter's threshold
(0.25 to 0.33 V) for 2 us while kick sags from 0.65 V to 0.59 V, and the run stops there. The loop alone
passes the same sag.

The three runs show why a tail copy alone cannot qualify the release. In the kicked state the two sense
fingers carry about 0.47 of a kicked tail and MRT a quarter, the divider sinks MR1 and MR2 take much of
the rest, and all of them scale with the divider current. The release supply is therefore set by a
small margin. Between MRT at 1u and 1.5u it moves from 0.68 V to never in the loop alone, and to 1.1 V
with the sections, whose load keeps vcm about 40 mV higher during the kick. The test also runs at half the
final current, where the replica still has headroom well below the supply at which an operating point
exists. A release that waits for that supply must look at the replica's headroom at its final current,
for example with a probe leg of the PMOS side, pair and tail run at twice the kicked current density.
None of the three circuits is in, because circuit 1 also pushes the 1 us ramp at slow_cold past its
limit, and the startup row stays open. The ac, replica and function benches were not run for these
circuits.

The slow_cold operating points stop
-----------------------------------

In the CI run on 8922b9f, every bench that takes its operating point as a transient stopped at
slow_cold with "timestep too small" (ac, noise, compression and loop), while tt and fast_hot ran. We
ran the channel's operating point at slow_cold in scratch decks to find out why.

- The 80 us transient from the node sets stops with NaN on every node; with a 20 ns step it stops too.
- A transient with a 1 us supply ramp, enables and source ramped with the supply, runs to 60 us but ends
  in a second state of the bias loop: vbn 0.760 V, vcm 0.255 V, x at 0 V, tap 0.089 V, no kick. The
  cascode-bias cells sink far more than the vcm regulator can source once vbn is high, vcm collapses,
  the replica's steered drain turns off and the amplifier holds vbn up. The start-up senses drain 1,
  which still carries current in that state, so it never fires. With the enables held low through the
  ramp, as the start-up deck holds them (the controller's reset loads the band 0 enables, 010, instead),
  the start-up bench settled normally on 681ac26 (9.68 us); on be1ca3e it no longer does (above).
- With the sense fingers on drain 2 and a PMOS switch from kickb pulling x to vcm, the kick does catch
  that state, but the ramped transient then stops with "timestep too small" around 1 us under every
  option we tried (reltol 1e-3, trapezoidal, gmin 1e-10, rshunt 1e12). That change is not in.
- Newton converges in 2.5 s at tt and fast_hot from node sets on every node, but not at slow_cold.

The benches now take the channel's operating point in stages (benches/staging.py): the bias loop alone
starts up from a 1 us ramp with 20 pF on its tail line, the rest of the deck runs an op with vbn, vbp and
vcm held at the loop's voltages, and the deck itself then converges by Newton from the union of both.
The loop's state must lie within 250 mV of the design's bias voltages, so the dead and the latched state
fail the bench. At slow_cold the ac, loop and noise benches now run (bench runs on 3292032: gain 0.364 to
0.710 dB, loop margin 100.5 to 100.8 degrees, noise 87.7 to 90.1 uVrms), and each costs half the CPU time
of the transient operating point at tt. The latched state with the enables high during the ramp is still
a hazard of the design.

The trim cannot reach slow_cold and fast_hot
--------------------------------------------

In the CI run the trim search ended on code 0 at slow_cold with a predicted worst error of 4.88 %, and
chose code 29 at fast_hot, which left 3.29 % at -40 C. The untrimmed f0 is 21 to 26 % high at fast_hot
(ac bench of the same run, code 16), so the spread of the servoed gm over the corners is far
wider than the plan's factor of 0.815 to 1.256. The replica servos its chord at a different current
density from the slices, and the tap table was centred on tt. The five mismatch samples at tt reach
4.3 to 11.7 %; sample 2 predicts 10 % before it measures, so one band moves away from the others, which
points at the slices' own mismatch more than at the replica.

Section B as drawn
------------------

The first drawing of section B carried 575 to 690 fF on each band-pass node and 6 to 50 fF on the inner
nodes of the slices, against the 30 fF and 1 fF that the schematic estimates. Its own rows read Q 3.25 to
6.39 at tt, 3.24 to 5.21 at slow_cold and 3.19 to 9.62 at fast_hot, and f0 down to -28.8 % at slow_cold
(section_b run on cd000cb). We took parts of the extracted capacitance out of that netlist in scratch runs
at tt to find where it acts. The capacitance on the band-pass and low-pass nodes lowered f0 by about 8 %
and moved Q by less than 1 %. The capacitance inside the slices raised Q by an excess phase that grows in
proportion to frequency, about 0.014 in 1/Q per MHz. Most of it sat on the PMOS mirror gates d1 and d2,
which are the slowest nodes of a slice because their diodes are degenerated, and the next largest part on
the NMOS mirror gate n2.

The drawing was changed at those nodes. The PMOS cascode, mirror and degeneration rows of a slice hold the
copies of MD1 in common centroid on the left and those of MD2 on the right, so that d1 and d2 each span
half a row. The input pair sits right below the PMOS cascodes that its drains feed, the mirrors' pull-ups
and pull-down stand in the cascode rows, the buses of d1, d2 and n2 keep the tracks beside them clear, and
every trunk stands in the order of its pins' mean position. In a 4-unit slice this took d1 from 50 to 34
fF, d2 from 42 to 29 fF, n2 from 50 to 42 fF and the PMOS cascode nodes down by about a third. C_BP is drawn
as two halves side by side with their top plates on opposite nodes, so that the bottom plates load bp_p
and bp_n alike (162 and 171 fF to vss, where one MIM gave 135 and 201 fF). C_BP and C_LP were then made
smaller by the differential capacitance that the drawing adds to their nodes, and the lead resistors were
lengthened until Q held in every band at tt and slow_cold.

.. list-table:: Attempts on the section_b rows, trim code 16
   :header-rows: 1

   * - attempt
     - sizes
     - Q (2.587 to 3.161)
     - f0 error
     - run
   * - 1. sizes and lead only, first drawing
     - C_BP 9.91 pF, C_LP 0.912 pF, lead 14 um
     - 2.80 to 5.27, missed at tt and slow_cold in the 12 MHz band and at fast_hot in the 8 and 12 MHz bands
     - up to +34.2 % at fast_hot
     - extracted netlist of cd000cb with the sizes edited, bias of that tree
   * - 2. redrawn slices and C_BP
     - C_BP 10.32 pF in two halves, C_LP 0.965 pF, lead 11.9 um
     - 2.606 to 3.754, missed at fast_hot in the 12 MHz band only
     - -21.1 to +34.3 %, met
     - section_b run on 094f91c
   * - 3. longer lead on the redrawn section
     - lead 12.8 um
     - 2.467 to 3.451, missed at tt and slow_cold in the 8 MHz band, at slow_cold in the 12 MHz band and at fast_hot in the 12 MHz band
     - -21.0 to +36.1 %
     - extracted netlist of 094f91c with the lead edited
   * - 4. slices with 0.6u/0.6u PMOS mirror fingers, redrawn
     - lead 8.5 um
     - 2.662 to 3.137, met at every corner
     - -21.8 to +29.3 %, met
     - CI run on 88b60ce

The fourth attempt is the one drawn now (the PMOS mirror gates set most of the excess phase, below). Up to
the third, Q at fast_hot in the 12 MHz band stayed open at 3.754. The schematic
section reads 3.241 there itself (scratch run of the section_b bench on the schematic of 4595086 with the
bias loop of 5ad4ee9), and in that band its Q moves over the corners by nearly the whole width of the row, so a
lead resistor cannot hold both ends once the drawing adds excess phase. The slices' own excess phase has to
fall for this row. The lead also raises f0 in the upper bands, because the series resistor lowers the
capacitance that the low-pass node sees at high frequency, so the band-to-band spread of f0 at code 16 is
7.7 % at tt and 12.4 % at fast_hot, against 3.8 % and 6.3 % in the schematic. Note that the lead follows
rppd and C_LP but not the trim code. In scratch runs of an earlier extraction (lead 12.4 um) with the trim
code set near the nominal f0 at fast_hot and at slow_cold, Q in the 12 MHz band read 4.57 and 2.28.

The channel benches now simulate the extracted section B, tied_x too, whose loop opener now cuts the flat
nets of the extraction (xcore_xfb). The ac bench at tt reads gain 0.451 to 0.998 dB and f0 3.931 to 12.447 MHz on it
(``signoff sim`` on 74fd8c4's configuration), and takes 432 s of CPU, because each band's AC runs on the
flat extraction with the default solver.

The PMOS mirror gates set most of the excess phase
--------------------------------------------------

The lead resistors of both sections were cancelling an excess phase so large that Q hung on it. With the
leads shorted in a scratch copy of the extracted section B (fast_hot, trim code 28, where f0 is near
nominal), Q read 4.68, 8.13, 15.19 and 11.25 in the four bands, against 2.99 to 4.60 with the 11.9 um leads.
A lead that cancels that much cannot hold Q once the slices' speed moves with the corner and the trim code,
and the section B row failed at fast_hot for that reason.

We edited the device sizes in copies of that extracted netlist to find where the phase sits (fast_hot,
code 28, Q in the 12 MHz band): the PMOS mirror degeneration halved gave 4.13 from 4.60, the NMOS mirror at
L 0.5 um 3.98, a 100 pF capacitor on each tied X node 4.61 (so the follower loops are not the cause), and
the PMOS mirror at L 0.5 um 2.70. The gates d1 and d2, which the degenerated diodes drive through about
30 kOhm, are the slow nodes. In scratch copies of the slice bench deck on b12c9fa (tt, 7 uA tail) the Z-port phase at 14 MHz was -9.50
degrees with 1u/1u mirror fingers, -6.14 with 1u/0.5u, -6.27 with 0.6u/0.6u and -5.70 with 0.5u/0.5u,
and the noise 47.0, 51.0, 52.2 and 55.5 nV/rtHz. 1u/0.5u left the PMOS cascodes of the diodes 158 mV short
of saturation at fast_hot (headroom bench), because the diode's lower vsg no longer covers the cascode,
while 0.6u/0.6u keeps W/L 1 and the headroom of the 1u/1u mirrors (worst -117.5 mV at fast_hot, as
before). The slices now have 0.6u/0.6u mirror fingers, drawn so in section B.

With less phase to cancel, the leads went down to 8.5 um in section B (sized on its new extraction) and
2.5 um in section A (schematic). The section B row now reads Q 2.716 to 2.888 at tt, 2.662 to 2.866 at
slow_cold and 2.773 to 3.137 at fast_hot (``signoff sim`` of section_b_ac on the change), all within the row.
Section A's Q in a scratch copy of the section B bench on 4bf59fd reads 2.82 to 2.89 at tt. The better Q raised the
channel gain by about 0.4 dB, so section A's input bank went from Z ratio 5 to 4.5, with 4 on its unit
slice, which cannot take 4.5 as whole fingers (cccii_bank_split). At trim code 16 the ac bench then reads
gain 0.516 to 0.825 dB at fast_hot and -0.540 to -0.046 dB at slow_cold (``signoff sim`` on the change,
before the offset change below), and -0.614 to 0.814 dB over the three corners in the CI run on 88b60ce.

The spread that is left comes with the trim code. In the same scratch runs with the 9 um lead, section B's Q
at the code that puts f0 on nominal reads 2.88 to 3.52 at fast_hot (code 28) and 2.21 to 2.59 at slow_cold
(code 3), because the slices' currents, and so their speed, follow the trim code, while the lead's own
phase follows rppd and the MIM capacitance but not the code. A lead resistor switched with the trim code
would hold its phase at the trimmed f0 in every corner. It is not drawn. The f0 spread between the
bands also changed, and the band controller's offset for the 12 MHz band went from 3 to 2 codes.

The tied X follower loops had 20 degrees in the 12 MHz band
-----------------------------------------------------------

The feedback and input pairs tie their X ports together, and each tied node closes a follower loop
through the slices that crosses over at 30 to 100 MHz. With a bare 0.5 pF MIM on each tied node, the
tied_x bench on the extracted section B read 51.7 to 57.0 degrees in the 4 MHz band, 40.0 to 45.4, 33.9
to 38.2 and 19.6 to 26.7 degrees in the upper bands (tt, bench on a1046b5's tree with the flat loop
opener). The replica's own X loop, read with vbn held at AC ground, has 99.8 to 101.0 degrees.

A bare larger capacitor pulls the crossing down into the sections' resonance, so the capacitor now sits
behind a series rppd whose zero falls below the crossing. The attempts, on the tied_x bench at tt unless a
corner is named:

.. list-table::
   :header-rows: 1

   * - tied node network
     - worst margin
     - netlist
   * - 2 pF, no resistor
     - crossings at 4 to 37 MHz, -156 degrees
     - schematic of both sections
   * - 0.5 pF behind 7.5 um rppd
     - 36.4 degrees (12 MHz band), 49.3 in the others
     - schematic of both sections
   * - 0.5 pF behind 11.5 um
     - 32.3 degrees (12 MHz band)
     - schematic of both sections
   * - 0.75 pF (22.3 um) behind 5.5 um
     - 55.5 at tt, 47.7 at fast_hot, 61.1 at slow_cold
     - schematic of both sections
   * - 1 pF behind 4.5 um (tt), 0.87 pF behind 5 um (fast_hot)
     - section A's input loop crosses at 7 MHz with -135 and -139 degrees
     - schematic of both sections
   * - 0.75 pF behind 5.5 um, drawn
     - 41.3 at tt, 37.9 at fast_hot, section B's feedback pair in the 12 MHz band
     - extracted section B (d2b0c32)
   * - section B at 27 um behind 6 um
     - 53.3 at tt, 49.8 at fast_hot
     - extracted section B with the two devices edited
   * - section B at 27 um behind 6 um, drawn
     - 53.3 at tt, 49.8 at fast_hot, section B's feedback pair in the 12 MHz band
     - extracted section B (1993909)

Section A keeps 0.75 pF behind 5.5 um, since a larger capacitor there brings the low crossing back in
its input loop, and section B, whose drawn wiring adds phase to these loops, takes 27 um behind 6 um.
Removing the largest coupling onto a tied node (146 fF from lp_p to the input pair's capacitor) in an
edited extraction changed no margin. The runs on the schematic and on edited extractions were scratch
runs of the tied_x bench and its post script.

The common-mode loops of the drawn section B
--------------------------------------------

The cmfb bench used to instance section B's core and its CMFB cells from the schematic, so its margins
(62.1 degrees at worst) never saw the drawing. It now opens each vcmfb line inside the channel as the
channel instances it, extracted section B included, and the cm_error bench brings the low-pass nodes out
of the same sections. On the drawn section B the loops in the 4 MHz band read 40.7 (band-pass) and 33.7
degrees (low-pass) at tt, 48.8 and 38.8 at slow_cold and 32.8 and 28.9 at fast_hot (``signoff sim ...
cmfb`` on 5bd8daf at tt, and the same bench with its sweep starting at 10 kHz at the other two corners).
The same bench on the schematic section B gives 68.0 and 68.1 degrees there at fast_hot.

Each loop runs from the averaging resistors into the error pair, an integrator on vcmfb with a zero from
RZ and CC, and the correction sinks into the node pair. The pair's common mode is not a plain integrator:
the sinks and the fixed correction sources are uncascoded, so the node has a pole of its own, which falls
with the enabled units and with the node's capacitance. In the 4 MHz band of the drawn section B it sits
near 0.35 MHz at fast_hot, because the drawing puts 0.64 pF of wiring on each band-pass node. The loop then
crosses at 0.6 to 0.9 MHz, where two low-frequency features cost most of the margin. The first is the
averaging network. The 29 fF across each 5.2 MOhm resistor met the error pair's gate, the resistors' own
capacitance and, in the drawing, 60 fF of wiring on avg (1 fF in the schematic), so at high frequency the
divider fell to about a fifth and left a pole and a zero between 0.3 and 1.6 MHz. The second is the zero of
RZ and CC at 0.33 MHz. In scratch runs of the fast_hot injections on the extraction with the sizes edited,
removing CAP and CAN made the loops unstable (-16 degrees), four times their area gave 82.0 and 79.1
degrees, and twice CC gave 43.8 and 43.0.

The bench also showed that section A's band-pass loop has 43.7 degrees in the 12 MHz band at tt. The old
bench held section A's inputs on vcm and the tap at code 16 in every band, while the channel has its inputs
behind the coupling capacitors and the band's tap offset. With the
schematic section B the new bench reads 35.0 degrees there at fast_hot, against 65.4 on the old one. Which of
the two moves this loop so much was not traced. In that band the node pole lies near 5 MHz and the
loop crosses at 5 to 7 MHz, close to the pole of RZ with the vcmfb line. A larger CAP lifts the high-frequency gain and
makes this loop worse, so RZ has to fall with it, which moves the zero of RZ and CC up towards the 4 MHz
band's crossing. The attempts, each the worst of the 16 loops, on scratch copies of the injection decks of
the drawn section with the sizes edited in the extraction and in the schematic CMFB of section A:

.. list-table::
   :header-rows: 1

   * - CAP and CAN, RZ, CC
     - fast_hot
     - slow_cold
   * - 87 fF, 52 kOhm, 9 pF
     - 36.7 degrees, section A band-pass, 12 MHz band
     - not run
   * - 87 fF, 26 kOhm, 9 pF
     - 42.1, section B low-pass, 4 MHz band
     - not run
   * - 146 fF, 26 kOhm, 9 pF
     - 54.8, section A band-pass, 12 MHz band
     - 48.7, the same loop (51.1 at tt)
   * - 146 fF, 21 kOhm, 9 pF
     - 50.1, section B low-pass, 4 MHz band
     - 57.2, section A band-pass, 12 MHz band
   * - 146 fF, 21 kOhm, 13.7 pF
     - 57.4, section B low-pass, 4 MHz band
     - 59.5, section A band-pass, 12 MHz band
   * - 146 fF, 23 kOhm, 9 pF
     - 54.0, section B low-pass, 4 MHz band
     - 52.4, section A band-pass, 12 MHz band (54.1 at tt)

The fifth row was drawn first and held the cmfb row (57.7 degrees at worst, CI run on 10708ab), but the
whole filter then missed function_typical: the 4 MHz window at tt moved from 0.899 to 0.059 dB after the
power-up, against about 0.12 dB before. At power-up vcmfb charges CC from a tenth of the error pair's
current, so a larger CC delays the sections' common mode. CC therefore stays at 9 pF, and RZ takes the
value between the two tried with it. The last row is drawn: CAP and CAN 9.8u square, RZ 0.5u/45u and CC
78u square. The cmfb bench on it reads 54.2 to 95.5 degrees at tt, 52.6 to 94.8 at slow_cold and 54.4 to
95.4 at fast_hot, and the function bench at tt -0.345 to -0.043 dB (``signoff sim`` of each bench on the
redrawn tree).

The averaging capacitors put 73 fF across each node pair, 58 fF more than before, which lowered f0 and, on
the low-pass pairs, Q. C_BP and C_LP of both sections are smaller by those 58 fF, and the lead resistors
keep R·C_LP² so that their phase lead stays the same (section A 2.7 um). In section B that left Q at 3.192
in the 12 MHz band at fast_hot against 3.161, and a lead of 9.9 um instead of 9.6 um brings it to 2.673 to
2.859 at tt, 2.625 to 2.832 at slow_cold and 2.740 to 3.105 at fast_hot (``signoff sim`` of the section_b
bench at each corner, with CC at 13.7 pF). The ac bench then read gain -0.269 to -0.016 dB at tt, -0.772
to -0.100 dB at slow_cold and 0.403 to 0.756 dB at fast_hot, and the cm_error bench 1.36 to 1.72 mV at tt
and 6.01 to 11.87 mV at fast_hot. The README gives the figures with CC back at 9 pF.

The slices leave saturation at ss, 1.14 V and 85 C
--------------------------------------------------

The trim bench at slow_cold (ss, 1.14 V) picks code 4 and then reads f0 1.3 to 5.3 MHz at 85 C, 56 to 67 %
below nominal (``signoff sim`` trim on 304a859). The bias loop still regulates there (x on the tap within
0.6 mV, vbn 0.422 V, vbp 0.505 V), but in a scratch operating point of section B on those bias lines every
signal device of a slice is out of saturation: the PMOS diode gates d1 sit at 0.23 V, vcasp at 0.10 V,
the pair 93 mV and the tail 52 mV below saturation. At ss and 85 C the servoed gm needs so much current
that the PMOS mirrors of W/L 1 take most of the 1.14 V. The same run reads f0 3.1 to 4.4 % low at -40 C and
7.0 to 8.3 % low at 27 C, although the search chose code 4 with a predicted worst error of 7.5 %. We take
that to be the same loss of headroom setting in, but did not check it at 27 C. It is the headroom row's case at its worst, and it is not mended. A mend needs the
PMOS side to carry the slow, hot current with less vsg, either wider mirrors with a cascode line that
follows them or a lower current density in the whole slice, and both change the drawing of section B.

The bands' f0 spread beats one trim code
----------------------------------------

The lead resistor raises f0 in the upper bands, and more so at fast_hot. On the ac bench at code 16
(``signoff sim`` on a1046b5, extracted section B) f0 read 3.944, 5.996, 8.059 and 12.603 MHz at tt and
4.975, 7.604, 10.268 and 16.372 MHz at fast_hot. One code moves f0 by about 2.1 %, so the 12 MHz band sat
3.0 codes above the 4 MHz band at tt, 2.5 at slow_cold and 4.5 at fast_hot, and no single code could hold
all four bands within 3 %. The band controller now adds an offset per band to the trim code before it drives
the string's tap: 0, 1, 1 and 3 codes, held at code 31 (rtl/band_control.sv). The widest spread left is 1.5
codes, at fast_hot. The staged benches start the bias loop once per band for the same reason, since the
band now sets the tap.

With the offsets (``signoff sim`` at tt on the offset change, before the tied X resistors above), the ac bench
reads f0 3.944, 5.886, 7.906 and 11.859 MHz and gain 0.421 to 0.904 dB, and the trim bench picks code 15
with a predicted worst error of 0.715 % and a measured worst of 2.877 % over -40 to 85 C.

The function bench read its 4 MHz window in the start-up
---------------------------------------------------------

The whole-filter transient measured band 0 from 6.0 to 7.5 us after the supply ramp. The filter only comes up
at 4.5 to 5.5 us (the bias loop's start-up, then the input coupling), and its gain at 4 MHz overshoots
to 2.7 dB before it settles near 0.75 dB at 7 us (function runs at tt at codes 15 and 16). The window
caught the tail of that, so band 0 read 1.53 to 1.66 dB where the ac bench reads 0.74 dB. Each band now
dwells 1 us longer before the first change (changes at 9, 13.5 and 18 us), and every window is still the
last 1.5 us before the next change.

Mismatch samples whose held op stops
------------------------------------

On the ac bench at tt, 5 of the 10 mismatch samples stopped in the held op of the staging with "timestep too
small", four of them in band 1 (run on the offset change). Starting the failing band from the op of a band
already solved did not help sample 2. A shunt of 1 fF from every node to ground carried sample 8 through,
and is now the last attempt, since it leaves the DC solution as it is. Sample 2 still stops with it. We have
not checked whether these are the samples whose common-mode correction runs out of range (the
cm_error_mismatch row), where the held op may have no solution near vcm.

With section A's split input bank (Z ratio 4.5, 4 on the unit slice) the held op of band 0 at tt stopped in
every attempt, and with a uniform Z ratio of 4 as well, while Z ratio 5 converged (scratch copies of the
stage deck of the ac bench on that change). A smaller transient step (10 ns), a longer transient op (80 us),
a shunt of 10 fF, rshunt of 1 GOhm and the plain solver all stopped too. The same deck converges at 85 C, and
a sweep of the temperature from 85 C down to 27 C carries it to the op at 27 C, so that sweep is now the
held op's last attempt at 27 C.

In the CI run on 88b60ce mismatch sample 2 of the cm_error bench stopped in a different place, the DC sweep of
band 1 at the full pull-out imbalance. We take it to be the correction range running out, where the
same sample read 284.54 mV in the CI run on dc03c7f, but did not check it. It is not mended, and the
cm_error_mismatch row lists it.

The compression bench's held op stopped in bands 0 and 1 at tt with the CMFB sizes above, in the first two
attempts, where the ac bench's identical held op converged at once. In the CI run on 10708ab each failed
attempt ran 12 to 14 minutes before it gave up, so the bench reached the 30-minute limit at every corner.
In scratch copies of the held deck the op converged with sig driven by a voltage source and stopped with
the bench's behavioural tone source or with any resistor alone holding sig, even one of 1 Ohm. The tone is
now a series chain of sine sources, one per amplitude step, and the held op of every band at tt converges in
its first attempt. The bench then reads 48.63 to 57.54 mV at tt in 25 minutes of one core (``signoff sim``
of the compression bench at tt on the change), so it runs with a limit of 45 minutes.

In a clean-clone CI run on be1ca3e the noise bench then ran out of its 30 minutes at every corner (26 to 29
minutes to its last band), and so did the trim search at tt and on two mismatch samples and the switching
bench at tt. With eight jobs on the machine each ran slower than on a free core. They now have 60 minutes,
and function_trimmed, which runs the trim search before its transient, has 90. In the CI run on 832b3d6
all of them finished within their limits; where one gave no value, a held op stopped or the post script
refused the output.

The cascode-bias cell draws its two mirror resistors as one rppd instance with m=2. Drawn as two
instances of m=1 in parallel, which is the same circuit, the section_b sign-off still passed LVS and DRC
and read the same Q at tt and slow_cold, but at fast_hot the section's operating point landed in the other
state of the bias loop: vbn 0.642 V and vbp 0.319 V against 0.310 and 0.750 V, so the bench found no
lower -3 dB edge (``signoff run signoff/section_b.toml`` on a working copy of 338c237 with that cell
edited). The order of the devices alone chose the state, so the operating point at fast_hot is not
unique. The cell keeps m=2 until the second state is removed from the loop; the cause was not traced
further.

The CCCII slice has the same defect in eight places, which the netlist of the CI run on ad0692c shows
(read after that run): its degeneration resistors XRD1, XRD2, XRF2, XRN2, XRX1 and XRX2 are rppd
instances with m=units, and XRZ1 and XRZ2 have m=zratio*units. The slices of 2 and 4 units in the banks of
section A, whose Z ratios reach 4.5, are therefore one resistor multiplied up to 18 times, with one
mismatch draw for all of its copies; section B is simulated as drawn and extracted, with its resistors
one by one. The cause is that the slice scales by parameter rather than by drawn copies. The fix is to
draw the scaled slices' resistors as separate instances, typed out by a script like the trim string's;
it is not in, because it changes section A's operating points and needs a whole CI run that did not fit
in this round, so the item is in signoff/pending.

Benches that stopped in the CI run on 702740d
---------------------------------------------

- The trim bench at tt stopped in the held op of code 15. The node sets on the extracted section B's flat
  nets, which the held op at fast_hot needs, stop Newton there, so the held op now tries once more
  without the deck's own node sets (trim at tt then met, 2.898 %, in the CI run on dc03c7f).
- The headroom bench stopped with "out of memory": KLU refused node sets on ngspice's internal nodes of
  the controlled sources (ey_int1), which staging copied from the held op. They are left out now.
- The miller_to_ground fault gave no value at slow_cold, so it was not caught. The uncompensated loop rings
  at the end of the bias stage's transient, and those voltages are no operating point. The bias stage now
  runs an op from them with the supply at its final value (faulted loop -153.7 to -127.3 degrees at
  slow_cold, caught in the CI run on dc03c7f).
- The power bench reached the 30-minute limit with the clock running through its whole transient on the
  sparse solver. It now clocks after reset and in its window, with KLU (2.165 mW, CI run on dc03c7f).

CPU time per bench
------------------

Wall time of each bench job in the CI run on 702740d (eight jobs on eight cores), from the first to the
last file that the job wrote, per corner. A job that reached the 30-minute limit is marked so.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - slow_cold
     - fast_hot
   * - function (21 us then, without KLU)
     - 25.9 min
     -
     -
   * - switching
     - 23.2 min
     - past 30 min
     - 23.1 min
   * - compression
     - 20.4 min
     - stopped in a held op
     - 20.5 min
   * - function_trimmed (trim search, then the function transient)
     - 19.0 min
     - past 30 min
     - 18.7 min
   * - noise
     - 15.1 min
     - 17.2 min
     - 14.4 min
   * - trim
     - 9.9 min
     - 9.1 min
     - 10.6 min
   * - tied_x
     - 4.7 min
     - 5.7 min
     - 4.3 min
   * - ac, loop, startup
     - 2.3 to 3.1 min
     - 2.9 to 4.5 min
     - 1.9 to 2.6 min
   * - cmfb, cm_error, headroom, slice
     - under 1.2 min
     - under 1.3 min
     - under 1.1 min

The power bench reached the 30-minute limit at tt in that run, with the clock running through the whole
10 us transient and the sparse solver. It now clocks only after reset and through its measuring window,
with KLU. The function transient with KLU took 970 s of CPU at tt alone (``signoff sim`` on 514ca09),
against 25.9 minutes in the CI run. The whole CI run took 73 minutes of wall time and 25 200 s of CPU.

Where the whole-filter transients spend their time
--------------------------------------------------

The function and switching benches run the whole filter, controller gates included, from power-up. Each
time point costs 65 to 90 ms of CPU at 3.4 to 3.7 Newton iterations, and 87 % of that is device
evaluation. A 1.5 us scratch run of the function deck at slow_cold gave 49.9 s of load time out of 57.6 s,
with 3.4 s of KLU factoring and 0.9 s of solving for 15 897 equations (``rusage all``), so solver options
have little left to win. The time goes with the number of time points, which we counted with ``rusage``
at a stop every microsecond in scratch copies of the decks and from the records of the bench runs.

- At tt the 2 ns maximum step sets the step everywhere outside the clock bursts (500 points per us). A
  burst of 12 clock cycles with its band change adds about 870 points, because every clock edge is a
  breakpoint.
- At slow_cold the step is near 1 ns throughout (800 to 1100 points per us, up to 1700 with a burst), with
  the tone or without it. The bias loop does not start there. In the function deck at code 3, kick fires
  every 0.43 us from 1.77 us on, vbn swings between 0.56 and 0.87 V and vcm between 0.17 and 0.60 V
  (scratch run to 3 us). The filter never works in these runs. Band 3 reads about -25 dB in the switching
  deck before its first change, and the change to band 0 ends 18.3 dB short of the source, so the
  switching bench fails on its first record. The function deck reads -18.8 to -13.0 dB at code 4. The CI
  runs that passed 30 minutes at slow_cold would therefore have failed their rows, and the cure for both
  the result and most of the CPU time lies in the start-up (see the start-up bench above).

We kept the 2 ns step. For a gear-2 integrator at 12 MHz it already takes about 0.04 dB off the gain at
f0 for a Q of 2.9 (numerical damping of the method, worked out by hand, not simulated), and a scratch run
at slow_cold with a 20 ns limit stopped with "timestep too small" at 2.2 us on a kick edge. Switching the
tone on only after the start-up saved nothing at slow_cold, because there the step follows the kick.

The benches now simulate less idle time instead:

===================  ===================================================================================
bench                change
===================  ===================================================================================
function             bands 1 to 3 dwell 2.5 us instead of 4.5 us and are measured over the last 1.0 us,
                     which starts 1.3 us after the new enables. Band 0 keeps its window from 7.5 to
                     9.0 us, because at tt the 4 MHz gain still drifts by 0.12 dB across it. The clock
                     bursts have 6 cycles instead of 12. The run ends at 16.5 us instead of 22 us.
switching            the band pins change every 1.7 us instead of 3.2 us, the same seven changes, and the
                     run ends at 18.9 us instead of 29.4 us. Each change lies a whole number of 0.5 us
                     (whole periods of every tone) from its former place, so it meets the tones at the
                     same phase as before.
===================  ===================================================================================

Both post scripts now refuse a window that is too short. The function post fails a band whose gains over
the two halves of its window differ by more than 0.2 dB. The settling measurement fails when the envelope
settles inside its final window (0.8 us), so a switching record of 1.7 us reads settle times up to about
0.88 us and fails above that, before the 2 us limit could pass unseen.

==============================  ====================================  ====================================
bench at tt (cells of 4bf59fd)  before                                after
==============================  ====================================  ====================================
function, code 16               gain -0.056, -0.439, -1.341,          gain -0.056, -0.444, -1.346,
                                -2.063 dB                             -2.098 dB (f368fe0)
switching                       settle 0.616, 0.398, 0.455, 0.523,    settle 0.622, 0.406, 0.455, 0.525,
                                0.322, 0.349, 0.562 us                0.366, 0.353, 0.565 us (72a8f6a)
==============================  ====================================  ====================================

The 12 MHz gain moved by 0.035 dB, because that band still drifts slowly after its change. Six of the
seven settle times moved by 2 % or less. The second change into band 3 settles 0.044 us (14 %) later
than before, now that band 0 dwells only 1.7 us ahead of it, and the worst settle time of the row moved
by 1 %. A first try with changes every 1.8 us (146ab97) met the tones at other phases and moved that
same settle time by 23 % and two others by 5 to 7 %, so a settle time from this bench carries the tone
phase at its change, and schedules should be compared at equal phases. The CPU times are in the README.

At slow_cold the shorter schedules take 1444 s for function_trimmed, trim search included (f368fe0),
and 1733 s for switching (72a8f6a), against 2555 s for the old switching deck. Both still spend about
1000 time points per microsecond in the kicked start-up, and both now fail their rows at once: the
function post refuses band 0, whose gain moves from -20.0 to -17.7 dB across its window, and the
switching post finds band 0 25.1 dB short after the first change. They stay near the 30-minute limit
until the bias loop starts at slow_cold. The switching bench would then fall to about the tt figure,
and starting it from the staged operating point (benches/staging.py) instead of a power-up would save
its first 7 us as well, but that is not tried yet.

The CI run outgrew its two hours
--------------------------------

A clean-clone CI run on 832b3d6 took 8 471 s on this machine's eight cores: 7 181 s in the spec stage of
channel_filter, 1 059 s in its fault stage and 191 s for section_b, where CI allows two hours. Its bench jobs
add up to 55 200 s (first to last file of each run folder, eight jobs at once). Three kinds of waste stood
out, and none of them is a simulation that a row reads:

- Failed tries of the staging's held op: 126 tries, about 8 100 s, 69 of them in band 1. In band 1 of the
  ac bench at tt, Newton from the deck's own node sets went to NaN and the transient op then stopped, three
  times, before the try without those sets converged. In a scratch copy of that deck a failed try took
  41.6 s and a start from the held op of band 0 converged in 26.5 s, so that start is now the second try.
- The trim search stages the channel four times, at code 16 and 27 C and then at its pick at -40, 27 and
  85 C. The last three now start each band's held op from the same band of the first, where plain Newton
  converges: 9 to 13 s a band at -40 C (``signoff sim`` of the trim bench at tt on 2bfa40f), and 9.2 s
  against 19.0 s with gmin stepping in a scratch copy at 85 C.
- The noise bench ran its ac and noise sweeps from 1 to 40 MHz at 100 points a decade on the default solver
  that .noise needs: 38 s for the op, 184 s for the ac sweep and 175 s for the noise sweep of one band, alone
  on a core. Both sweeps now span an octave either side of the band's nominal f0 at the same density, and
  the ac sweep runs on KLU in a deck of its own: on KLU, .noise writes no output, and ``option sparse``
  with ``reset`` inside one run left KLU in place (scratch copies of the noise deck of band 0).

Bands 1 and 2 share a tap, and the bias loop alone sees the band only through it, so the staging runs three
start-ups of the loop instead of four, and the trim search sweeps each band from f0/5 to 2.5 f0 instead of
1 to 40 MHz.

A 10 ns step tried before the 2 ns one, where the loop's start-up stops at the kick's release, is not in.
It carried ac sample 10 through in 26.8 s against 80 s (scratch copy), but under the miller_to_ground fault
at slow_cold the op that follows the start-up of band 3 then failed through every method in 175 s, where it
had taken 1 s after the 2 ns step in the CI run on 9e26c0a, and the faulted loop bench then stopped in band 3
(``signoff run ... --only faults`` on 5937880, whose faults at tt and fast_hot were caught; the run was ended
by hand in the clean spec stage that follows).

The CI run on 9e26c0a, which has all of this but the trim search's sweep, took 7 088 s: spec stage 6 128 s,
fault stage 762 s, section_b 190 s. Its bench jobs add up to 45 600 s, with 85 failed tries of the held op
(about 4 600 s) left, 30 of them in the cm_error bench, whose opened circuit still fails band 1 from the
deck's sets and from band 0 before the try without sets converges. The figures are those of the run on
832b3d6 except where a held op that had stopped now converges: f0_trimmed at slow_cold, all five samples of
f0_trimmed_mismatch and sample 4 of gain_mismatch now have values (in signoff/pending), and noise moved by
0.1 uVrms at most, from the narrower sweep's frequency grid. The trim search's narrower sweep moved the f0
errors by 0.003 points at most at slow_cold (``signoff sim`` of the trim bench on c47a62e) and moved the worst
error at tt from 2.792 to 2.787 %, code 14 as before (``signoff sim`` on 5937880).

That figure is not a steady one. A later CI run on b493adc, whose noise and ac benches are those of
9e26c0a, reached the loop jobs 2 789 s into the spec stage against 2 151 s, and its noise job at tt took
974 s against 661 s; one extra bench job ran beside it in its first 21 minutes only (ended unfinished when the
session stopped). So the whole run can exceed the two hours, and the CI time is still an open risk.

The last job of the spec stage is function_trimmed at slow_cold. Its transient at code 4 spends about 1 000
time points a microsecond in the kicked start-up (see above), and it starts only when compression at tt
frees its job, 3 749 s into the stage. The transients of compression, switching, function and power are
unchanged, since their 2 ns step holds their accuracy (see above).

The bench jobs cut again
------------------------

The CI run on 86a1511 did not finish in two hours on the CI machine: its spec stage took 6 693 s, and
compression at slow_cold reached the bench's 45-minute limit there (2 479 s on this machine in the run on
9e26c0a). The bench jobs were cut again, with no row, limit or gate changed:

- The staged decks no longer parse their circuit twice. The run's circuit already carries its band, so the
  band loop's own ``alterparam band`` and ``reset`` went: ``reset`` parsed the whole channel a second time,
  5.9 s of a 25 s ac run (``rusage`` in a scratch copy of the ac deck of band 1 at tt).
- ngspice holds every node set in the first Newton iterations of each op, and that costs about the number
  of node sets times the circuit's nodes: 0.96 s an iteration on KLU with the 2 869 node sets of the ac
  deck against 22 ms with none, and 6.5 s an iteration on the default solver that the noise sweep needs
  (scratch copies of the ac and noise decks of band 1 and band 0 at tt). Every op with node sets pays it,
  and the cmfb, tied_x and cm_error benches run one with every ac sweep. The 888 self-heating nodes of the
  resistors, always at 0 K, no longer take a node set (0.69 s an iteration). Leaving out the node sets of
  section B's nets instead stopped Newton (3 419 iterations), so the others stay.
- The order of the held op's tries follows the failures of the run on 9e26c0a (about 4 400 s of failed
  tries): below 27 C the temperature sweep from 27 C goes first, since Newton from the deck's own node
  sets failed in every band at slow_cold and the sweep converged wherever it was tried, and in band 1 the
  start from band 0 goes first. In the cm_error bench that start never ran: its node set on the sense
  node, which a 0 V source holds at vdd, made KLU refuse the deck. Nodes that sources hold are now left
  out of such a start, and in a scratch copy band 1 then converged in 18.6 s to the op that the try
  without node sets had found (within 1 uV).
- The compression bench integrates by the trapezoidal rule with its step held to a fortieth of the tone
  period. Gear at 2 ns, the step that its damping needed in the 4 MHz band, read the 12 MHz band 0.04 dB (tt) to
  0.22 dB (slow_cold) low against the trapezoidal rule, and in the 4 MHz band the trapezoidal rule at T/40
  and T/80 and Gear at 2 ns gave 57.57, 57.26 and 57.37 mV at tt (scratch copies of the staged decks of
  the run on 9e26c0a). The 4 MHz band now takes a third of the time points, and the bench at slow_cold
  ran in 21 minutes beside five other jobs (``signoff sim`` on 6d6a1b6: 62.48 to 68.18 mV).

Two other cuts were tried and are not in. The bias loop alone does not converge reliably by Newton, from
the design's node sets (the latched state in band 3 at tt, another state in band 0 at fast_hot, no
convergence at slow_cold) nor from the same band's loop at 27 C (no convergence at slow_cold), so every
staging still starts the loop up. A 10 ns step limit in the power bench left the figure where it was
(2.19932 against 2.19936 mW) but still took 7 174 time points, since the clock's edges and the error
control set the step there.

The CI run on ad0692c, which has all of the above, took 6 528 s: spec stage 5 422 s, fault stage 921 s,
and the build, the tests and section_b together 185 s. The failed tries of the held op fell from 85 to 18,
and the jobs took, against the run on 9e26c0a:

=================  ==================  ==================
bench              9e26c0a             ad0692c
=================  ==================  ==================
trim               864 to 1 294 s      821 to 1 230 s
ac                 217 to 650 s        175 to 493 s
noise              612 to 952 s        555 to 644 s
compression        2 169 to 2 479 s    1 158 to 1 270 s
=================  ==================  ==================

The trim search gained least: its later stagings still start the bias loop up at each temperature, and at
-40 C that start-up often needs the 2 ns step after the 20 ns one stopped. The spec stage now ends on
function_trimmed at slow_cold (started 2 659 s into the stage, against 3 748 s, and now 2 555 s long
because of the kicked start-up) and on cm_error at mismatch sample 5, whose held op in band 1 failed four
times before the try without the deck's own node sets converged. Only f0 and compression figures moved:
the trim search's f0 errors by 0.005 points at most (tt 2.787 %, fast_hot 1.592 %), and compression by the
trapezoidal rule (tt 47.76 to 57.57 mV, slow_cold 62.48 to 68.18 mV, fast_hot 28.83 to 45.59 mV, its
4 MHz band still below the row). Sample 4 of cm_error_mismatch, whose held op in band 1 had stopped, now
reads 317.5 mV (in signoff/pending).

The fault stage took 921 s against 762 s, 900 s of it the miller_to_ground fault's loop bench at slow_cold,
where each of the three start-ups of the uncompensated loop stops at the 20 ns step before the 2 ns step
carries it. A whole run of 6 528 s leaves about 10 % of the two hours, and the spec stage of the same
benches has run about 10 % slower on another machine, so the CI time is still a risk.

After that run the try without the deck's own node sets comes second in band 1, after the start from band 0,
since it was the try that converged in sample 5. With it, ``signoff sim`` of the cm_error bench at tt with
five samples and of the loop bench at tt and fast_hot (on e28cf04) gave every figure of the CI run again;
sample 5 of cm_error took 362 s beside six other jobs, with one failed try, and the loop bench's band 1 now
converges on that try where the deck's own sets had (294 and 269 s). The whole CI was not run again.
