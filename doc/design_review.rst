Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and a second reading of
the plan and the specification added two more cases. The first build was then measured at every corner,
and the cases it showed are added below under their own names. Each case names the run that covers it and
what that run gave. Runs named "slice bench" or "replica bench" are the block benches ``benches/slice.sp`` and
``benches/replica.sp``; every figure is a schematic simulation at tt unless another corner is named.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - Z port carried half the signal current when the CMFB drove the Z sink gates (R1)
     - blocks every row
     - Both halves of the drain difference reach X and every Z port; the CMFB acts through separate
       correction sinks of 10 % of the Z bias, matched by a fixed PMOS source on vbp
     - Slice bench: i_z/i_x = 1.000 at 1 MHz and 1.0004 at 14 MHz (Z ratio 1)
   * - The loop servos a chord, so the trim table was off-centre (R2)
     - blocks f0_trimmed and power
     - Tap table centred on the chord factor k from the replica bench
     - Replica bench: k = 1.072 to 1.087 over -40, 27 and 85 C. The trim bench prints the chosen code
       and says so when the search ends on code 0 or 31
   * - The f0 budget left out the chord factor's temperature drift (R3)
     - blocks f0_trimmed
     - A series rhigh segment in the trim string
     - Trim bench: trims at 27 C and sweeps -40 to 85 C at every corner
   * - Replica offset and slice size pulled against each other (R4)
     - blocks f0_trimmed_mismatch
     - Unit pair W/L 2u/0.5u (1 um2 per device); the replica is its own scaled cell
     - Slice bench: 3.3 fF of Y-port capacitance moves with a unit's enable. f0_trimmed_mismatch runs
       five seeded samples in CI
   * - The noise budget assumed an unreachable CCCII noise factor (R5)
     - costs margin
     - Mirrors degenerated with rppd; the section gain sits in section A
     - Slice bench: 50.3 nV/rtHz input-referred at 1 MHz with gm 46.6 uS, a noise factor of about 7, twice
       the plan's 3.5. The noise bench gives 106 to 111 uVrms at tt against the 150 uVrms limit
   * - The 0.4 degree excess-phase budget was out of reach (R6)
     - blocks gain in the 12 MHz band
     - Mirror lengths cut to 0.5 um, and an rppd lead resistor with each C_LP
     - Slice bench: Z current lags the Y drive by 4.6 degrees at 14 MHz. Section Q after the lead
       resistors: 2.87 to 2.92 in every band (block run, ideal tail reference)
   * - The Q budget left out the bp node; rhigh CMFB resistors shrink when hot (R7)
     - costs margin
     - Cascoded X and Z outputs; lp averaging resistors of about 4.6 MOhm rhigh
     - Slice bench: Z output conductance 0.19 uS per unit (budget 0.42 uS on lp, 1.5 uS on bp)
   * - The band controller could pass an intermediate band (R8)
     - costs margin on band_switch
     - Two agreeing synchronised samples before a code is accepted; clock 10 to 50 MHz
     - Logic bench: 396 cases, all 12 transitions with the change placed across the clock edge, 72 of
       them with an intermediate code caught, no failure on RTL or gate netlist
   * - The input common mode did not follow vcm (R9)
     - blocks gain and compression at slow_cold
     - AC-coupled input, 4.4 pF per side, biased to vcm through rhigh of about 3 MOhm
     - The ac, noise and compression benches drive the input at a source common mode of 0.6 V. At
       slow_cold the ac and compression rows are also met with 0.4 and 0.8 V, outside CI (see Source
       common mode at slow_cold)
   * - The start-up could not leave the zero-current state (R10)
     - blocks every whole-circuit row
     - The start-up pulls vbn up and vbp down and lets go on the replica's PMOS-side current
     - Startup bench from zero (uic), 1 us and 100 us ramps. Every whole-circuit bench also starts from
       zero
   * - Band switching moved charge on vbn and an undecoupled vcmfb (R11)
     - costs margin on band_switch
     - Slices switched in their source legs; vbn decoupled; vcmfb is a diode-loaded line
     - Switching bench, every change into the 4 MHz band and out of the 12 MHz band
   * - CI time did not close (R12)
     - costs margin on the CI target
     - One job per row, corner and sample; the clock only in bursts after band changes
     - The function bench (21 us, whole filter with the controller at transistor level) took 15.8 CPU
       minutes at tt, which makes it the longest single job
   * - Tied X nodes close a fast follower loop with little margin, and no row checks it (second reading, case 1)
     - can oscillate
     - A MIM capacitor behind a series rppd on each tied X node (0.75 pF and 5.5 um in section A, 1.1 pF
       and 6 um in section B), so that the resistor's zero falls below the loops' crossing
     - The tied_x bench and row (last case below): worst 53.3 degrees at tt and 49.8 at fast_hot on the
       extracted section B (signoff sim tied_x on 1993909)
   * - The drawn section has no analog sign-off configuration (second reading, case 2)
     - DRC errors could ship
     - Section B's layout comes with signoff/section_b.toml of kind analog, DRC, LVS and a layout fault
     - Section B is drawn by ``layout/section_b.tcl`` and built in CI. signoff/section_b.toml checks DRC,
       LVS and an AC row on the extracted section. Its layout fault is still to come
   * - Z-port copies were not exact multiples of their diodes, 14 % of the Z bias off at slow_cold
     - blocks every row at slow_cold
     - Every copy is a finger multiple of its diode, same finger width and L, degeneration as unit rppd
       resistors, low-voltage cascodes on the diodes as on the copies
     - Slice bench (``signoff sim ... slice``): i_z/i_x 1.0009 at 14 MHz, Z-port phase -9.5 degrees at
       tt, -9.0 at slow_cold, -10.6 at fast_hot (commit b97b24c). With 0.6u/0.6u mirror fingers: i_z/i_x
       1.0006, Z-port phase -6.27, -5.99 and -7.15 degrees (commit 304a859)
   * - The correction range and the error amplifier's gain left 160 mV of common-mode error
     - blocks every row at slow_cold and fast_hot
     - Integrating error amplifier into a high-impedance vcmfb (cmfb.sch); fixed source 20 % of the Z bias
     - cm_error bench, 20 % imbalance swept both ways, section B extracted: 1.72, 0.83 and 11.87 mV at
       tt, slow_cold and fast_hot (CI run on 832b3d6). Over 5 mismatch samples at tt it fails (86.06 mV
       on sample 5, and sample 4 stops in its operating point); on the pending list
   * - Drawn, section B's common-mode loops had 29 to 49 degrees in the 4 MHz band
     - blocks cmfb_margin
     - Averaging capacitors 146 fF, RZ 23 kOhm; cmfb and cm_error benches open the drawn section
     - cmfb bench, section B extracted: worst 54.2, 52.6 and 54.4 degrees at tt, slow_cold and fast_hot
       (CI run on 832b3d6)
   * - The cascode lines put the NMOS cascodes in triode, and the tails had 20 mV left at slow_cold
     - blocks every row at the corners
     - vcasn follows vcm through a unit tail and an rppd; the tail is two 2u/1u fingers with a 4u/0.13u
       switch
     - Headroom bench (project row, at least 50 mV): at tt the PMOS Z copy has -93.7 mV and the NMOS
       cascode -90.9 mV at the +-52 mV swing; missed, on the pending list with each corner's figure
   * - The replica in L gave 0.69 to 0.72 of a unit slice's gm and drifted 2.6 %
     - blocks f0_trimmed
     - Replica of 16 unit pairs on one common source, each drain with two slice mirror fingers per pair,
       X port from 2 of the 32 fingers; the reference is two quarter-tail sinks on vbn
     - Trim bench at tt: code 13, worst f0 error 2.74 % over -40, 27 and 85 C in all bands. The
       proxy reads 52.6 to 49.2 uS of unit gm over codes 12 to 16
   * - Start-up took 19.6 us on the slow ramp, and the kick could fire twice
     - blocks startup
     - The kick holds the amplifier's output stage off, is capped by a three-finger tail diode, and
       releases through a latch on two sense fingers of the replica's drain 1
     - Startup bench at tt: 6.87 us with the 1 us ramp. The 100 us ramp stops at 40.3 us (vdd 0.48 V)
       with "timestep too small" on en2; on the pending list
   * - Every operating point needed 66 s of source stepping
     - costs CI time, and stopped every slow_cold row
     - The operating point in stages (benches/staging.py): the bias loop alone from its start-up, the
       sections on its held bias lines, then Newton from both. The transient operating point of 80 us
       that came first stopped at slow_cold with NaN on every node
     - Bench runs on 3292032: ac at tt in 101 s against 214 s, and at slow_cold gain 0.364 to 0.710 dB,
       loop margin 100.5 to 100.8 degrees, noise 87.7 to 90.1 uVrms. Newton on the whole channel from
       the typed node sets alone still fails (design notes)
   * - The bias loop has a latched state with vbn high (found while mending the slow_cold operating point)
     - can stop the filter at power-up
     - Not mended. The enables stay low through the supply ramp while the controller is in reset, and
       the start-up bench then settles. Sensing drain 2 in the start-up catches the state but the
       transient stops at the release (design notes)
     - Scratch transient at slow_cold, 1 us ramp with the enables high: vbn 0.760 V, vcm 0.255 V, x 0 V
   * - The tap table was centred on tt while the corners needed codes 0 and 29
     - blocks f0_trimmed at slow_cold and fast_hot
     - R(16) moved to the middle of the corners' need at 27 C and the step widened to 2.1 %, so code 16
       sits where tt needed code 13
     - Trim bench runs on 5ad4ee9: tt code 16, worst 2.871 %; fast_hot code 30, worst 2.490 %. At
       slow_cold the unit gm rises only 20 % from code 16 to code 2 against 34 % in the table, and the
       search picks code 4 with a predicted 4.76 %
   * - The bias-loop fault had no CI entry
     - a compensation slip could pass
     - tests/faults/miller_to_ground.patch in a [[fault]] aimed at bias_loop_margin
     - Loop bench on the patched copy at tt: -72.2 to -36.2 degrees
   * - CI signed off only three rows at tt
     - regressions could pass CI
     - Every row's bench in signoff/channel_filter.toml at every corner of its row
     - The bench configuration for runs by hand is gone
   * - The power and switching posts passed a stuck controller
     - a stuck band could pass
     - Both posts fail unless the enables reach the code of the band pins; settling counts to within 1 dB
       of the new band's final amplitude
     - Post-script tests in tests/
   * - The loop's phase margin was computed outside the tested code
     - a wrong margin could pass
     - loop and cmfb benches write both injections and use ``measure.stability``, the loop bench with
       gain margin
     - Loop bench at tt: 100.7 to 101.1 degrees, gain margin 11.2 to 11.4 dB; the cmfb bench's figures
       are in the row on section B's common-mode loops
   * - Figures without a run behind them, and a stale netlist could be used
     - wrong figures could ship
     - Every figure names its run; netlisting fails when xschem writes no netlist
     - scripts/netlist_cell.sh checks the fresh netlist
   * - The tied X nodes and the replica's X port close follower loops with no bench
     - can oscillate
     - Loop gain by two injections at the pair gates, every band (benches/tied_x.sp)
     - tied_x row of the project's own, at least 45 degrees, in CI

Source common mode at slow_cold
-------------------------------

The input is AC-coupled, so the source's common mode should not reach the sections. We ran the ac and
compression benches at slow_cold, trim code 16, with the source common mode (``source_cm``, the level of
``vscm`` in the benches' drive) at 0.4 and 0.8 V, and once at the nominal 0.6 V for reference. Every run
found its operating point in stages. In every band the staged operating point holds the source node at the
level asked for, while the gates of section A sit at vcm (0.633 V) in all three cases.

.. list-table::
   :header-rows: 1

   * - Band
     - f0 (MHz)
     - Gain at f0, 0.4 V
     - Gain at f0, 0.8 V
     - Gain at f0, 0.6 V
     - vin_1db, 0.4 V
     - vin_1db, 0.8 V
     - vin_1db, 0.6 V
   * - 4 MHz
     - 3.168
     - 0.597 dB
     - 0.597 dB
     - 0.597 dB
     - 58.48 mV
     - 58.48 mV
     - 58.48 mV
   * - 6 MHz
     - 4.716
     - 0.540 dB
     - 0.540 dB
     - 0.540 dB
     - 58.18 mV
     - 58.18 mV
     - 58.18 mV
   * - 8 MHz
     - 6.325
     - -0.049 dB
     - -0.049 dB
     - -0.049 dB
     - 64.72 mV
     - 64.72 mV
     - 64.72 mV
   * - 12 MHz
     - 9.446
     - -0.197 dB
     - -0.197 dB
     - -0.197 dB
     - 59.37 mV
     - 59.37 mV
     - 59.37 mV

Both rows are met at both levels (gain -1 to +1 dB, vin_1db at least 30 mV), and the gain moved by 1 dB
within the stepped amplitudes in every band, so no vin_1db is a lower bound. f0 and the bandwidth ratio
(0.483 to 0.538) are the same in all three cases. All three levels give the same figures to every printed
digit, and the differential outputs of the compression runs at 0.4 and 0.8 V differ by less than 3 nV.

That is what the models allow, and it is no proof for silicon. The kit's cap_cmim model has no voltage
coefficient and no capacitance from either plate to the substrate, and the rhigh bias resistors carry only
vcm at DC, so in these benches the source common mode cannot reach the sections. The input network is not
drawn yet, so its plate capacitance is not in the runs either. A step of the source common mode, which
settles through the 13 us coupling time constant, was not simulated, because every run starts from its DC
operating point.

The 0.4 and 0.8 V runs are ``make -j2 crossings-cm`` on commit 81b8161, which runs
``signoff sim signoff/channel_filter.toml BENCH --corner slow_cold --samples 0 --at source_cm=LEVEL -j 1``
for both benches and both levels and writes the summary to doc/crossings_cm.txt. The 0.6 V runs are the
same command without ``--at``, on the same commit.
