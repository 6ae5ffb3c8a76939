Design review
=============

The plan of the phase shifter went through one round of review before work began, a second
round of cases came later, a third tried the landed filter, a fourth the modulator's sizing and a
fifth its banks and layout. This is the project's record of all five: each finding, how bad it
is, what the design does about it, and the test or run that covers it. A finding whose part is
not built yet names the part that will bring it and stands on the pending list
(signoff/pending).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - high
     - The states bench took its control pins from the sizing table, so a sign bit flipped in
       the Verilog decoder never reached the rms phase error; 12 of the 64 (bit, code) flips
       escaped.
     - Every bench will read one control table written by a d_cosim run of the compiled
       decoder, and the truth-table test will compare the Verilog with the quadrant of
       k x 11.25 deg, not with the tool's own table.
     - Not built yet: the decoder and the sign_flip fault (pending rows gomid:decoder and
       gomid:fault:sign_flip).
   * - 2
     - high
     - At state 4 and -40 C the pairs compress 1 dB at about -8.7 dBm available, under the
       -6 dBm limit.
     - The compression bench drives states 3 and 11, which the one-time study found least at
       every corner, 0.1 to 0.2 dB under state 4. The schematic modulator behind the
       extracted filter compresses 1 dB at -2.1 dBm at tt, -2.7 dBm at fast and above -2 dBm at
       slow (sign-off run), because the filter, sized for the pairs' 190 fF, passes less than the review
       assumed. The sizing uses no degeneration and a gm/ID of 11, and keeps the margin for the
       layout.
     - The compression bench on the schematic (input_p1db/schematic in the sign-off run). The
       row after extraction waits for the modulator's layout (pending row
       phase_shifter:spec:input_p1db).
   * - 3
     - high
     - gm/ID tables holding only the intrinsic cgg (3.7 fF where an AC run sees 13.1 fF) put
       fT near 95 GHz instead of 27 GHz, and the mean gain at the slow corner at -10.7 dB.
     - The tables carry cgg + cgsol + cgdol and the other totals. At W 10 um, L 0.13 um, ng 4
       and 0.6 V the table gives 13.101 fF and an AC run 13.101 fF.
     - Tests of tests/gmid.test against AC runs at two points; invariant 3.
   * - 4
     - high
     - The sign cascode's pole moves from 19 GHz to 3.8 GHz with the path current, worth 7.9 deg
       rms at tt if the DAC codes come from DC gm.
     - DAC codes come from the complex AC gain of each path at each of the 64 codes, at tt,
       slow and fast process and the three temperatures, behind the extracted filter's port
       model, chosen for the least worst vector error over all of them. At full code the path's
       phase at 10 GHz differs from code 8 by about 57 deg.
     - Tests modulator-codes-1 and modulator-predict-1 (predicted against simulated rms phase
       error at tt).
   * - 5
     - high
     - Bank units of cmim spread 0.90 to 1.10 while the pair's gate capacitance spreads 1.04 to
       0.96, leaving two units of residue, so the bank row fails on the clean design.
     - Bank units will be sg13_lv_nmos gate capacitors, with at most two cmim trim units.
     - Not built yet: cap_bank and the halved_device fault (pending rows gomid:cell:cap_bank and
       gomid:fault:halved_device).
   * - 6
     - medium
     - At ss, -40 C and 1.08 V a fixed 0.78 V gate bias leaves the tail node at 0.06 to 0.08 V,
       in triode, and state 0 loses 2.9 dB.
     - The pair gates will be biased from a replica through the filter spirals' centre taps.
       This release draws both filter spirals as inductor3 with their centre taps as the ports
       bias_i and bias_q, ready for the replica.
     - Built in the schematic: the replica drives vcm, which the benches wire to the centre
       taps, and the sizing's headroom check proves 50 mV over VDSAT for every device with
       current at the nine drift points of five corners (least 61.5 mV, `make size`). The
       tail must rise with temperature, so irep comes from a PTAT stand-in until the bias
       generator exists.
     - The headroom check of every sizing; tests modulator-headroom-1 to 6.
   * - 7
     - medium
     - The two-stage filter's floor over the stretched band of 6.4 to 14.8 GHz is 2.44 deg, and
       every fF of I-versus-Q load adds 0.39 deg at 100 ohm, which a 3 deg row could not hold.
     - The row is 4 deg. The sizing staggers the poles over the RC spread of the sized parts
       (7.43 and 12.79 GHz, 2.09 deg ideal) and takes its stage resistance from the study of
       the third round (130 ohm with the modulator's 190 fF of load, 0.19 deg per fF in its
       model). Equation (2) gives 4.9 deg for
       two equal stages at the band centre and 13.3 deg for two stages at the low pole, which is
       what the equal_stages fault leaves; the plan's 12.7 deg for equal stages was not
       reproduced.
     - Tests filter-stagger-1, filter-stagger-2 and filter-load-study; invariant 2; the filter
       bench at three corners in the sign-off run; the equal_stages fault, which must fail
       spec:filter_phase_balance.
   * - 8
     - medium
     - Bank balance divided a differential capacitance by a per-side unit, so two units of
       imbalance read as one.
     - Both will be taken per side under differential drive.
     - Not built yet: the banks bench and its known-capacitor test.
   * - 9
     - medium
     - The drift budget left out the spirals' series R, whose aluminium rises 0.35 %/K, and the
       DAC current's own allowance.
     - The spiral model carries TopMetal2's temperature coefficient of 3800 ppm/K from the kit's
       process specification, so Q is 10 at 27 C, about 13.4 at -40 C and 7.3 at 125 C. The DAC
       reference part is not built yet.
     - Test spiral-model-2 (ngspice: Q 10.00 at 27 C, R x0.7454 at -40 C and x1.3724 at 125 C).
       The built filter and modulator with the benches' stand-in bias already miss gain_drift,
       failing: state 0 loses more than 3 dB of gain at 10 GHz between -40 and 125 C. The drift
       bench is not built yet; the row stays pending.
   * - 10
     - medium
     - The compression bench with no step count took 30 to 55 min on 2 cores.
     - The short form drives two states at five steps in one ngspice run. On the schematic
       modulator behind the extracted filter one such run takes about 25 s a corner.
     - The compression bench in the sign-off run; `gomid study`, which runs every state at the
       three corners once, outside CI.
   * - 11
     - medium
     - Cutting the spirals out of the own extraction drops their capacitance to 25 to 35 % of
       Magic's, and a d of 25.35 um read as 25.866 um is a 2 % LVS size error.
     - The own extraction writes each spiral's capacitance as explicit capacitors and sets
       cpar=0 on the spiral instance, so it is counted once. The sizing writes d once, into the
       JSON that both the netlist and the extraction read. The 25.866 um was the inductor3
       PCell's own floor for two turns of 2 um (a smaller d is raised to it silently), so the
       sizing never asks for less than that floor.
     - The lvs and pex items of quad_filter in the sign-off run; test spiral-floor-1.

Second round
------------

These cases were found by reading the plan and the specification. None of their parts is built
yet, so no simulation could show them; each was checked by hand arithmetic and each held for the
plan. The rule each one sets is on the pending list until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Rule for the part
     - Status
   * - A1
     - high
     - No bench starts the bias generator from a discharged supply, so a start-up branch too
       weak at ss, -40 C and 1.08 V passes every row from a solved operating point while the die
       stays at zero current.
     - A transient bench ramps vdd from 0 V, fast and slow, with every node discharged, at every
       corner and crossing including ss, -40 C, 1.08 V, and fails unless the DAC reference
       reaches its DC value.
     - Not built yet (pending row gomid:startup_bench).
   * - A2
     - high
     - The supply current at ff, 125 C and 1.32 V is about 7.1 x 1.09 + 0.3 = 8.04 mA, over the
       8 mA limit, and no locked corner or crossing judges it there.
     - A crossing at ff, bcs, 1.32 V, 125 C judges supply_current, and the modulator current is
       sized to hold it there.
     - Not built yet (pending row gomid:hot_fast_current).
   * - A3
     - medium
     - With the reference step at -10 dBm, a cubic block whose true P1dB is -7 dBm is already
       0.49 dB compressed there, reads 0.79 dB down at -6 dBm and 1.64 dB at -4 dBm, and
       interpolates to -5.5 dBm, a false pass. The arithmetic was redone for this table from
       the cubic's compression 1 - 0.1087 A^2/A1dB^2.
     - The lowest step of every form of the compression bench is -26 dBm or below, and the
       other four lie around the limit.
     - Built: every form of the compression bench refuses a reference step above -26 dBm (tests
       bench-compression-bad-*).
   * - A4
     - medium
     - rfout_p and rfout_n sit at vdd through the output spiral's centre tap, so a user who
       terminates them in grounded 50 ohm draws about 24 mA a side while every bench, with its
       ideal DC blocks, passes.
     - The pin table and datasheet state that the outputs sit at vdd and need external DC
       blocks, or the top draws cmim blocks that every RF bench includes.
     - Not built yet (pending row gomid:output_dc).

Third round: the landed filter
------------------------------

The landed filter was tried on specifications it had not seen, with three single-device faults
drawn at random (all three were caught by the filter's phase row at every corner, none by its
amplitude row), and by reading and re-simulating its sizing and extraction. Each case below was
fixed at its cause, and no limit was eased. The figures after the fix come from the sign-off run
of `make` on specs/xband.tcl and from `make test`, both with this release.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - `make extract SPEC=FILE` rewrote the committed cells/quad_filter.spice and
       models/spiral.lib (now models/spiral.inc) with a trial design, with the absolute path of FILE in their headers,
       so the next sign-off would have judged the trial design.
     - Every step writes under build/NAME/ only. The committed netlist, spiral model and filter
       bench are copies of build/xband/, which `make views` refreshes. Headers name a
       specification by its path from the project's root, or by its file name outside the
       project.
     - Test flow-second-1 (a second specification through size, netlist, layout and extract
       changes no tracked file), flow-headers-1 and flow-headers-2. The sign-off's rebuilt check
       holds the netlist, the bench and the spiral model, which is named .inc because that check
       reads every .lib file as Liberty.
   * - B2
     - high
     - A specification with a 9 to 11 GHz band was sized for its band but judged by a bench that
       swept 8 to 12 GHz from 50 ohm into 130 fF, and current_budget and port_impedance changed
       nothing.
     - The tool writes the filter bench from the band, port_impedance and filter_load, and a
       limits file and a sign-off configuration for every specification. Their corners sit at
       the ends of the supply and temperature ranges, and the supply_current row takes
       current_budget. `make SPEC=FILE` ends in a sign-off of that configuration. The README
       says what each key changes.
     - Tests flow-limits-1 (the default specification writes the locked limits byte for byte),
       flow-limits-2, flow-limits-bad-1 to 5, flow-second-2 and flow-second-3.
   * - B3
     - high
     - quad_filter was declared "rc" while its own extraction held capacitance only. A hand
       count of the cuts put about 6 ohm in series with each R1 and 5 ohm with each R2, and
       2.2 ohm on the `in` lane alone from its two single TopVia2 cuts.
     - The extraction takes the wiring's resistance from Magic's resistance extraction and its
       capacitance from Magic's capacitance run. The rppd carry postsim=1, so their contacts
       are counted once. Every via array in a series path was widened (40 cuts on each of Via1
       to Via4 in the resistor towers, 4 TopVia2 cuts on each input tower, 3 on each jumper of
       the `in` bridge), and the sizing now shortens each rppd by its wiring resistance.
     - Test layout-resistance-2 (R2's output tower of phase 0 against a hand count of its cuts
       and squares, within 20 %), layout-resistance-1, layout-deck-1 and 2, and the pex item
       of quad_filter in the sign-off run.
   * - B4
     - medium
     - The RC spread came from the sheet resistance alone, so the poles covered 6.42 to
       14.82 GHz for a kit that spreads RC over less, and the floor of 2.44 deg was larger than
       it needed to be.
     - The sizing runs ngspice on the sized rppd and cmim at typ, wcs and bcs and at every
       temperature, with the wiring resistance in series, and covers the least and greatest RC
       over every pairing of corners.
     - Tests filter-spread-1 (ngspice against the hand value at typ and 27 C) and
       filter-spread-2 (the wcs ratio of a 0.81 um rppd is 1.0750 as the fixed contact ends
       give it, not the sheet's 1.1000), filter-range-1 to 3.
   * - B5
     - medium
     - Invariant 1 with the kit's devices was a listed miss, because the test compared the
       spiral model with equation (1) for a lossless L. The printed boost came from stage 1's
       R and C while the spirals sit on stage 2.
     - Equation (1), with the spiral's own impedance and end capacitance, and a nodal model of
       the two-stage filter with the spirals, the source and the load, are in the package's
       filter sizing. The boost is taken from that model with and without the spirals.
     - Test invariant-1-model. The lossless case invariant-1-kit stays in, as a listed miss with
       its reason. Tests filter-model-1 (the model's S21, S11 and phase error against ngspice on
       the sized filter) and filter-boost-1.
   * - B6
     - high
     - With 70 ohm stages the filter's input impedance was about 29 - j29.5 ohm at 10 GHz, S11
       was no better than -4.3 dB in the band, and S21 was -4.9 dB at tt and -5.3 dB at slow
       against the -3 dB that the gain budget gives the filter. The spiral was tuned without the
       wiring capacitance, which detuned it against the schematic.
     - The sizing compares stage resistances of 70 to 140 ohm by S21, S11 and the quadrature
       error per fF of load imbalance, and takes the least whose S21 reaches -3 dB at the slow
       corner. Each spiral is tuned with the wiring capacitance that a trial extraction adds to
       its output node. An input match is the alternative and is not built.
     - The study's table in the sizing printout and in the report, tests filter-choose-1 to 4,
       filter-study-1, filter-load-study (ngspice against the study's error per fF), and the
       filter bench's input_return_loss_db and mid_gain_db at three corners in the sign-off run.
   * - B7
     - medium
     - The ngspice runner reused a run folder whose deck was unchanged even when a model file
       that the deck includes had changed.
     - Each run folder holds inputs.key, with the ngspice version and a hash of every file that
       the deck reads, followed through .include and .lib cards and the OSDI lines of the
       kit's start-up file. A folder is reused only while its key is unchanged.
     - Tests ngspice-6.1 to 6.10 (a changed nested include, a changed file in the called
       library section and a changed version each run again, and a missing include fails).
   * - B8
     - medium
     - The stated spiral Q was taken on trust, so a Q above what the metal allows would have
       given an optimistic design without a word.
     - The sizing prints the metal-only Q of the drawn spiral (TopMetal2 turns, TopMetal1
       underpass and leads, TopVia2, with skin effect) next to the stated one, and refuses a
       stated Q above it with a message that names spiral_q.
     - Tests spiral-metal-1, spiral-skin-1, spiral-q-1 to 4 and filter-q-1.

Fourth round: the modulator sizing
----------------------------------

These cases came up while the modulator was sized and its benches first ran. Each figure comes
from ngspice runs or a sign-off run of an earlier revision of this release's sizing, which the
release no longer holds. Each case is fixed in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - With a pair at gm/ID 10, a cascode of 120 um and a DAC of 50 um units, the pair at ss,
       -40 C, 1.08 V had VDS 166 mV against a VDSAT of 178 mV, and at 125 C the DAC sources were
       within 30 mV of theirs. The DAC unit's VDSAT cannot fall below about 0.16 V at 125 C, so
       a tail voltage fixed over temperature leaves no room at one end or the other.
     - The pair runs at gm/ID 11, the cascode is sized from the tables for the room left at the
       lowest supply, and the tail voltage rises with temperature from a PTAT replica current
       that scales with rppd, so that it does not move with the rppd corner.
     - The headroom check of every sizing over 1,440 operating points; tests modulator-headroom-1
       to 7 and modulator-tail-1 to 3.
   * - C2
     - high
     - A DAC reference diode at the unit's density sat at VGS 0.20 V against a VDSAT of 0.16 V at
       ff and 125 C, and with its drain at 0.77 V through a follower its channel-length
       modulation cut the DAC current by about 30 % against the tails at 0.2 V.
     - The reference copies a DAC branch: a pair-density device on vcm above an on switch above
       the unit, so the unit's VDS tracks the tails', and a follower drives the gate line.
     - The headroom check; the supply current at the three corners (6.72 to 6.88 mA) in the
       states bench.
   * - C3
     - medium
     - With the I path characterised while the Q path was off, the predicted rms phase error at
       tt was 3.66 deg and the states bench gave 4.76 deg, every state with both paths on
       about 1 to 1.5 deg behind its prediction.
     - The I path is characterised a second time with the Q path at its partner code from the
       first table, and the filter's port model comes from its extracted netlist, not from the
       sizing's nodal model.
     - Test modulator-predict-1.
   * - C4
     - medium
     - State 0, with the Q path off, loads the filter unlike every other state, so the other
       states shared a lag of 2 to 5 deg against it at 10 GHz.
     - State 0 takes the trim of up to 6 Q codes of either sign and one or two codes less on I
       that gives the least worst rms phase error over the nine characterisation points.
     - The states bench at three corners in the sign-off run.
   * - C5
     - medium
     - With ideal 10 nF DC blocks at the ports, the compression transient of the real modulator
       stalled in its first 20 fs with time steps of about 1e-19 s.
     - The benches' DC blocks are 100 pF, 0.2 ohm at 8 GHz.
     - The compression bench in the sign-off run (about 25 s a corner).
   * - C6
     - medium
     - The filter was sized and benched with 130 fF of load while the pairs present 121 to
       210 fF, mean 190 fF, so its spirals resonated above the band's centre in the phase shifter.
     - filter_load of the default specification is 190e-15, and the sizing warns when the
       modulator's mean input differs from filter_load by more than 10 %.
     - The sizing printout (input capacitance over the codes in use).

Fifth round: the banks and the drawn modulator
----------------------------------------------

These cases came up while the banks were sized and the modulator was drawn, extracted and run
in the sign-off's benches. Each figure comes from ngspice runs, extractions or `signoff sim` runs
of earlier drawings and sizings in this release, which the release no longer holds, unless the
entry names the release's own run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The first drawing put 260 to 300 fF of wiring on each modulator input. ip and in coupled by
       91.5 fF along 150 um of side-by-side gate tracks, which counts twice a side under
       differential drive, and in coupled 60 fF to the tail against 21 fF for ip. The tail's
       wiring between the pair's source fingers and the DAC degenerated the pair, so its input
       capacitance swung 52 fF between full and no current against 89 fF on the schematic, and
       the banks bench read 5.56 units at tt.
     - The pair's p and n fingers alternate, their gate tracks swap halfway, and a Metal4 bridge
       takes the source straight to the DAC. The release's extraction holds 52 fF of wiring
       capacitance on each input, 9.7 fF of it between ip and in, with p, n, I and Q alike
       within 0.2 fF (`make`).
     - The banks bench at the three corners in the sign-off run.
   * - E2
     - high
     - The extraction kept wire resistance on every net: 8,566 devices, 30,323 resistors, and 42 s
       for one operating point. The states bench would have taken hours on 2 cores.
     - Parallel fingers on the same nodes merge into one device, dummies leave, and wire
       resistance stays on the gates and the tails only (every net keeps its capacitance). The DAC
       switches take 10 um fingers, since each switch finger on the tail is a node of its own.
       The extraction holds 582 devices.
     - The extraction's device count check; the sign-off run's time in the report.
   * - E3
     - high
     - One bank table over the study's fifteen points leaves up to 1.54 units at ss and -40 C on
       the axis states: the pair's input capacitance at full current falls about 8 % from -40 to
       125 C, as the pair moves toward weak inversion, and a strongly inverted unit falls about 4 %.
     - Not fixed. The locked corners hold within one unit. A bank whose "on" level follows the
       replica's tail, so that its units sit at the pair's inversion, or a dummy pair on the
       DAC's complement, would track temperature.
     - Invariant 4, a listed miss.
   * - E4
     - high
     - The schematic's bank table left the drawn modulator 2.5 units apart at tt, because the
       layout moves each state's C_I - C_Q by up to 26 fF.
     - The banks step adds the extracted cell's shift at tt to every point of the study, and
       chooses the table again.
     - The banks bench at the three corners; the banks step's printout.
   * - E5
     - high
     - The drawn output node holds 294 fF and 0.54 mS a side more than the schematic's 484 fF, so
       the output spiral, tuned on the schematic, resonated low and the phase shifter's mean gain
       at tt fell to -15.6 dB on the extracted cells.
     - The retune step sizes the output spiral and its rppd again for the drawn node and makes
       the layout again (0.669 nH where the schematic took 1.057 nH). The gain stays short of the
       row, because the node's wiring and the smaller spiral's loss remain.
     - The states bench at the three corners; signoff/pending.
   * - E6
     - medium
     - The modulator's input conductance rises from 0.05 to 2.1 mS a side with its path's
       current, through the cascode's complex drain impedance. The banks hold only capacitance,
       so at the bank study's worst state (16, I at full current and Q off) the filter's outputs
       load unequally and its I/Q balance there misses the 4 deg row.
     - Not fixed. The DAC codes are chosen behind the filter's port model with each path's own
       admittance, so the states rows carry it.
     - The filter bench at the three corners; signoff/pending.
   * - E7
     - medium
     - Operating points of the modulator failed to converge in some study decks ("timestep too
       small", trouble at iref), and every operating point went through gmin stepping.
     - Every deck of the sizing and every bench carries rshunt of 1e12 ohm, which moves the bank
       study's capacitances by under 1e-5. The headroom check's operating points are the
       exception (E14).
     - Every sizing run.
   * - E8
     - medium
     - The off bank units add about 36 fF a side, so the filter, sized for 190 fF, saw 244 fF on
       average and lost 0.4 dB at slow in the sizing's prediction.
     - filter_load of the default specification is 244e-15.
     - The sizing printout (input capacitance over the codes in use).
   * - E9
     - high
     - The drawing puts the p and n fingers of each pair in shared PCells, one finger width for
       both, so it refuses an I pair whose p device has half the fingers. The halved_device fault
       therefore stops in its layout step and is not judged.
     - Each of the pair's two PCells holds as many places of each side as the larger device
       needs, and the free places of the smaller device are dummies with gate, drain and source on
       the tail, which the kit's lvs and the own extraction leave out. The fault's build makes the
       netlist, layout and extraction again and copies the halved schematic over the committed
       one. bank_balance catches it with 9.62, 10.11 and 9.32 units at tt, slow and fast
       (sign-off run of `.ci/run` on a clean clone).
     - layout-pair-1 (the halved pair passes drc and lvs); the halved_device fault.
   * - E10
     - medium
     - On the nets that keep wire resistance each finger of the pair and the cascodes stays a
       device of its own (ng 1), and the model charges 60 single fingers of 2.5 um with 241 fF of
       gate capacitance where one device of 150 um in 60 fingers shows 183 fF. Even without any
       wiring the extracted modulator then reads about 55 fF more a side at the inputs, 174 fF more
       at each output and 1.7 dB less gain than its schematic.
     - Not fixed. The extraction could merge the fingers of one device whose nodes lie on the same
       nets into one multi-finger device, at the cost of the resistance between them.
     - The states bench at the three corners (mean_gain on signoff/pending).
   * - E11
     - high
     - The second specification sized its pairs at 45 fingers, an odd count, which the drawing
       cannot put two at a time around drain strips, and at 90 fingers the Metal4 bridges of the
       two drains met where the pair ran past the cascodes' crossover (a short between dip and
       din and a Metal4 space error). The tail's Metal4 bridges stood at the last DAC row's cell
       positions instead of along the pair, and two of them met in a Via3 space error there.
     - The sizing rounds the pair up to an even finger count (the default's 60 stays), the second
       PCell takes one pair fewer of each side where the count of finger pairs is odd, and each
       drain bridge keeps clear of every crossover and of the other drain's bridges. The tail's
       bridges take the pair's own positions; on the default specification that moved the
       sign-off figures by under 0.05 deg, 0.02 mA and 0.02 units.
     - layout-pair-2 (pairs of 90 fingers pass drc and lvs); layout-pair-3 (an odd finger count is
       refused); flow-second-1.
   * - E12
     - high
     - Every ngspice pool ran one process at a time wherever OMP_NUM_THREADS was 1, as in CI,
       because nproc counts that variable. The modulator's sizing took 20 min of one core on a
       machine of 8 (`make banks` from empty folders).
     - The default pool counts the processors without OMP_NUM_THREADS and OMP_THREAD_LIMIT; an
       affinity mask still limits it.
     - ngspice-1.6.
   * - E13
     - medium
     - With the clean DAC codes and bank table kept, the equal_stages fault moves the loaded
       filter's phase error to 3.66, 5.59 and 5.14 deg at tt, slow and fast, below the clean
       design's 7.92, 5.94 and 8.15 deg at tt and fast, because its own error and the load's
       conductance imbalance at state 16 partly cancel. It reaches 8.36 deg of rms phase error at
       slow.
     - Not fixed. The fault's build no longer sizes the modulator again (one minute instead of
       26), and it stays aimed at filter_phase_balance, on the pending list until the clean design
       meets that row.
     - signoff/pending (faults:equal_stages); the report's table of planted faults.
   * - E14
     - medium
     - Once the second test specification's pairs took 46 fingers, its headroom check failed to
       converge at one operating point of fs (27 C, 1.14 V, state 14): gmin stepping, source
       stepping and the transient fallback all failed. KLU, a 1 fF cshunt and a larger itl4 each
       mended that point and failed at another. Only the rshunt of E7 taken out, with gmin at
       1e-15, converged at all 1,440 points of both specifications.
     - The headroom deck has gmin of 1e-15 and no rshunt. On the default specification the two
       set-ups agree within 40 uV at every node and device voltage at tt and fs.
     - flow-folder-3 (the second specification's sizing); every sizing run.
   * - E15
     - high
     - Magic's resistance run numbers its network differently from run to run on the same drawing,
       so every extraction of the modulator differs in sub-node names and in the last digit of
       some capacitors. On one such extraction the banks bench's operating point at tt failed every
       stepping method under rshunt of 1e12 ohm, and the sign-off failed, where two clean-clone
       runs of the same drawing had passed. The benches were tried with gmin of 1e-15 and no
       rshunt: the failing extraction and a second one then ran, but the spec group took 832 s
       instead of about 178 s, and the halved_device fault's own extraction failed at tt instead.
     - Fixed. The numbering follows Magic's memory addresses: with address randomisation on, seven
       extractions of one GDS gave six different decks, and under `setarch -R` nine gave one.
       layout/extract.py runs Magic that way and stops when setarch is missing. The benches keep
       rshunt.
     - Test layout-repeat-1 (two extractions of the flow's modulator at once give one deck); the
       sign-off run of `.ci/run` on dd1c285, green in 1,215 s.

Sixth round: the output node, the filter's load and the hour of CI
-------------------------------------------------------------------

This round takes the findings R4-1, R4-4 and R4-5 of the review of revision 4 of the plan, and
the cases that came up while the mean gain after extraction was worked on. Each figure names the
run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1 (R4-1)
     - high
     - The drawn output node holds 774 fF a side (`make node-budget` on the build of dd1c285):
       143.5 fF of cascode drain junction, 324.5 fF of cascode gate-drain overlap, 16 fF of
       channel, and 290 fF of wiring, of which the coupling to the other output counts 112.9 fF
       under antiphase drive and the coupling to the pair drains 101.7 fF. The mean gain after
       extraction was -13.69, -15.87 and -12.39 dB at tt, slow and fast against -10 dB.
     - Not met. Four attempts are recorded in the report (section Output gain attempts). With the
       wider input tracks, the filter sized for the drawn load and the extraction's shares form
       the row gives -11.51, -14.14 and -9.80 dB (876f376). The cascode at its least width with a
       10 mV guard (180 um) gained 0.1 to 0.3 dB and cost filter balance and 8 mV of headroom, and
       the output lanes drawn apart lost gain through the retune step (F6). The stack was never
       changed and the headroom rule was never relaxed. The other stack of the plan is the lever
       left.
     - signoff/pending (spec:mean_gain, gomid:gain_sizing); the report's output node budget and
       attempts; tests budget-* (tests/budget.test).
   * - F2 (R4-4)
     - high
     - The clean design misses filter_phase_balance with state 16 as the filter's load, so the
       equal_stages fault, aimed at that row, cannot catch.
     - Fixed. The filter sized for the drawn modulator's input moved the row from 7.92, 5.94 and
       8.15 deg to 6.38, 5.84 and 5.49 deg at tt, slow and fast (876f376), and the neutralisers
       of F10 to 2.89, 3.58 and 2.36 deg with the bank study's worst state as the load (sign-off
       run of c38a10a), 3.01, 3.58 and 3.10 deg over every state. The equal_stages fault now
       turns the row from pass to fail, and both left the pending list.
     - The [[fault]] entry equal_stages; the filter bench over every state.
   * - F3 (R4-5)
     - high
     - CI took 67 min 38 s on 8 cores, 1,175 to 1,584 s of it the equal_stages fault sizing the
       whole modulator again.
     - The fault builds with `make filter copy-views`, which keeps the modulator as written.
       `.ci/run` on a clean clone of dd1c285 with an empty HOME took 1,215 s.
     - The report's budget table.
   * - F4
     - high
     - The extraction wrote each of the pair's 60 fingers as an instance of its own, because
       they lie on different nodes of the resistive gate and tail. The kit's card gives every
       instance the outer fringe capacitance of a whole device (cfrw/ng), so each pair device
       carried 59 fF more gate capacitance (+31.6 %), 30 fF more at its drain, and 73 % more gate
       conductance at 10 GHz than the schematic's card (studies/finger_model.sp at 2a3c224).
     - Fixed. The description lists each device of several fingers on a resistive net, and the
       extraction writes its instances as shares of the device (its w and ng, m the instance's
       part), which the study puts within 1e-4 % of the card.
     - Tests layout-merge-4 and layout-merge-5, finger-1 to finger-13.
   * - F5
     - medium
     - About 6.4 ohm of wiring lay between each modulator input port and its pair and bank gates,
       3.9 ohm of it on the 1.5 um Metal5 lead, which with 300 to 400 fF behind it gave 1.5 to
       4.4 mS of input conductance at 10 GHz. The extracted modulator took 5.6 mS on ip at state 0
       against 2.0 mS on the schematic (state-0 deck at tt on the views of dd1c285).
     - Partly fixed. The gate tracks are 2.5 um and the lead 4 um wide, which took ip to 4.3 mS
       and qp from 5.4 to 3.1 mS at state 0 (same deck, new drawing).
     - The report's section Output gain attempts; signoff/pending (spec:filter_phase_balance).
   * - F6
     - medium
     - With the output lanes drawn 6 um apart, drc and lvs passed but the retune step read the
       drawn output node 33 fF below the schematic's, sized a 1.13 nH spiral, and the mean gain
       fell by 1.9 dB. The banks bench's operating point at tt failed on that extraction under
       rshunt. Why the retune misread the drawing was not found.
     - Not fixed. The lanes stay 1.8 um apart.
     - The report's section Output gain attempts (attempt 4).
   * - F7
     - medium
     - Three faults drawn at random on the committed schematic (seed 1222: XSQ1 halved, XSI5 and
       XSI0 doubled) moved every sign-off row at tt, slow and fast by less than 0.01. On the sizing
       of dd1c285 the headroom check stopped on the halved XSQ1, because one operating point where
       XSQ1 is off (tt, 27 C, 1.20 V, state 22) did not converge under gmin 1e-15 without rshunt.
     - Not fixed. `gomid headroom -netlist FILE` runs the check on any netlist. On this release's
       sizing it converges at every point and passes all three (least margin 58.7 mV, XSQ1's drop
       12.2 mV against 30 mV), so each stays on the pending list as a survivor. The convergence of
       the check on other netlists is not proved.
     - Tests headroom-* (tests/headroom.test); signoff/pending (gomid:survivor:*).
   * - F8
     - low
     - ring-open-3 gave 'no closed p+ ring' under the system python3 with the KLayout 0.30.8 module,
       against the corner-touch diagnosis under PYTHON_EXE with 0.30.12, because 0.30.8 returns a
       copied region's merge without merging again when its coherence flag changes.
     - Fixed. Every merge of the ring check names its coherence. .ci/run prints the Python and the
       KLayout module it uses.
     - Tests ring-* run under every python3 on PATH that imports klayout.
   * - F9
     - high
     - The project's CI failed on 733a173 after 911 s: the banks bench's operating point at tt
       failed every stepping method under the halved_device fault. A clone at the CI's own path
       failed the same way in the clean design (state 7: dynamic and true gmin stepping, source
       stepping and the transient fallback), where clean clones at another path had passed. Under
       `setarch -R` Magic's heap still followed the environment, which Tcl copies onto it: the
       old extraction of one GDS gave two decks when run from two folders with a one-character
       and a 3,000-character variable. The failing deck (state 7 at tt) converged
       with no rshunt and with rshunt of 1e9 ohm, and not with itl1 of 500 or gminsteps and
       srcsteps of 100.
     - Fixed. Magic runs in an environment of its own (PATH, HOME, LC_ALL, PDK_ROOT and PDK) in a
       folder of fixed length in /tmp, and its files are copied to the run folder afterwards; the
       same two runs then gave one deck. On that extraction (`.ci/run` at the CI's path on
       0cd31df) the banks bench failed again, at slow and in state 7 again, under rshunt of 1e12
       ohm; with 1e9, 1e10 ohm or none every state converged (116, 125 and 130 s). The benches
       now carry rshunt of 1e9 ohm, 1 nS a node against the mS of the ports.
     - Test layout-repeat-1 (two extractions at once, the second with the long variable, another
       TMPDIR and a longer folder); the sign-off run of `.ci/run`.
   * - F10 (E6, R4-4)
     - high
     - A pair at full current takes about 2 mS a side more input conductance at 10 GHz than an off
       pair, mostly through its Cgd, and the banks balance capacitance only; the filter's balance
       missed with the modulator as its load.
     - Fixed. The specification's neutraliser (1.3) puts a cmim of 1.3 times the pair's Cgd from
       each pair gate to the other side's drain, in the sizing, the netlist, the layout and the
       extraction. The largest G_I - G_Q falls to 0.40, 0.56 and 0.16 mS at tt, slow and fast
       (`gomid load` on c38a10a), both filter rows hold, and the mean gain rises by 0.47 to
       0.84 dB.
     - Tests layout-neutraliser-1 and -2, load-neutraliser-*, headroom-deck-1; the sign-off run.
   * - F11
     - medium
     - The filter bench judged one state, the bank study's worst, which read up to 0.74 deg under
       the worst state of the 32 (fast, c38a10a).
     - Fixed. The bench runs every state as the load and its post script judges the worst.
     - Tests measure-worst-1, measure-post-1, -4 and -5.
   * - F12
     - medium
     - With the neutralisers in the cell, the sizing's headroom check failed to converge at one
       point (sf, 125 C, 1.20 V, state 16): the kit's cmim card puts 55 mohm in series with each
       capacitor, 18 S beside the check's gmin of 1e-15 S.
     - Fixed. The check's decks take the cells without their cap_cmim, which carry no direct
       current.
     - Test headroom-deck-1.
