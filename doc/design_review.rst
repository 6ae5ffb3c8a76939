Design review
=============

The plan of the phase shifter went through one round of review before work began, and a second
round of cases came later. This table is the project's record of both: each finding, how bad it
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
     - The modulator sizing will trade about 2 dB of gain for source degeneration or a gm/ID
       near 8, and check P1dB before layout.
     - Not built yet: the modulator and the compression bench (pending row
       phase_shifter:spec:input_p1db).
   * - 3
     - high
     - gm/ID tables holding only the intrinsic cgg (3.7 fF where an AC run sees 13.1 fF) put
       fT near 95 GHz instead of 27 GHz, and the mean gain at the slow corner at -10.7 dB.
     - Tables will carry total capacitances, checked against an AC run at one point.
     - Not built yet (pending row gomid:tables).
   * - 4
     - high
     - The sign cascode's pole moves from 19 GHz to 3.8 GHz with the path current, worth 7.9 deg
       rms at tt if the DAC codes come from DC gm.
     - DAC codes will come from the complex AC gain of each path at each tail current, corner
       and temperature.
     - Not built yet: the modulator sizing and its predicted-against-simulated test.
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
     - Partly built: the centre taps exist in cells/quad_filter.spice and the layout. The
       replica and the headroom check are not built yet (pending row gomid:cell:vector_modulator).
   * - 7
     - medium
     - The two-stage filter's floor over the stretched band of 6.4 to 14.8 GHz is 2.44 deg, and
       every fF of I-versus-Q load adds 0.39 deg at 100 ohm, which a 3 deg row could not hold.
     - The row is 4 deg. The sizing staggers the poles over the stretched band (7.27 and
       13.08 GHz, 2.44 deg ideal) and uses 70 ohm stages. The filter study in the test suite
       measures 0.12 deg per fF at 70 ohm. Equation (2) gives 4.9 deg for two equal stages at the
       band centre and 13.3 deg for two stages at the low pole, which is what the equal_stages
       fault leaves; the plan's 12.7 deg for equal stages was not reproduced.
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
     - The spiral model carries the metal's temperature coefficient, so Q is 10 at 27 C, about
       13 at -40 C and 7.5 at 125 C. The DAC reference part is not built yet.
     - Test spiral-model-2 (ngspice: Q 10.00 at 27 C, R x0.7655 at -40 C and x1.3430 at 125 C).
       The drift bench is not built yet.
   * - 10
     - medium
     - The compression bench with no step count took 30 to 55 min on 2 cores.
     - The short form will drive the bounding states only, at most five steps in one run.
     - Not built yet (pending row phase_shifter:spec:input_p1db).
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
     - Not built yet (pending row gomid:p1db_reference).
   * - A4
     - medium
     - rfout_p and rfout_n sit at vdd through the output spiral's centre tap, so a user who
       terminates them in grounded 50 ohm draws about 24 mA a side while every bench, with its
       ideal DC blocks, passes.
     - The pin table and datasheet state that the outputs sit at vdd and need external DC
       blocks, or the top draws cmim blocks that every RF bench includes.
     - Not built yet (pending row gomid:output_dc).
