Design review
=============

Each finding below is a failing case that was worked through the Motnull architecture before
design work, from the specification and the architecture alone, with its severity, the fix now in the design, and the bench
or pending row that covers it. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Settling budgeted as one pole. At ss_cold with 60 MHz GBW, 55 degrees and a feedback
       factor of 0.23, the two-pole response is still 1.2% (2.4 mV) off after 90 ns, above
       FS2/256, and the cap-high load lowers GBW further.
     - high
     - Design targets of 65 degrees at ss_cold, 75 MHz GBW into the ss_cold load and FS2/1024
       within 90 ns, slewing included. The rows stay at 55 degrees and FS2/256.
     - ``settle`` and ``loop`` at every corner, met on the schematic; the extracted figures wait
       for the drawn resamp (pending ``resamp``)
   * - R2
     - CDAC2 kept its decision-6 state until amplify, so tying its bottoms to the OTA kicked the
       outputs by about 94 mV and cost about 5 ns of settling at ss_cold.
     - medium
     - CDAC2 tops and bottoms return to VCM from falling edge 5 (``s2_top``, ``s2_mid``,
       ``s2_rest`` in the sequencer).
     - ``settle`` starts from that sequence; the logic bench checks the return to VCM
   * - R3
     - The CDAC2 sampling edge, the stage-1 release and the resamp reset shared rising edge 19.
       A reset closing 50 ps before the top switch opens loses 12.5% of the residue, 4 LSB of DNL.
     - high
     - Only the CDAC2 top switch opens at rising edge 19. Stage-1 release, resamp reset and
       CDAC2 bottoms to VCM follow at falling edge 19.
     - logic bench (order of the phase edges); ``staircase`` at tt
   * - R4
     - Calibration truncated. A zero residue lies on a stage-2 code edge and noiseless
       conversions repeat, so OFFSET = floor(x), and x = -0.01 LSB shifts the transfer by 0.99 LSB.
     - high
     - Three split-off CDAC2 units on the P side add half an LSB2 during the calibration
       conversions, so OFFSET = round(x).
     - logic bench with model offsets of +-0.3 and +-0.7 LSB; ``staircase`` at tt;
       ``model_agreement`` (pending)
   * - R5
     - Calibration could start before the bias and the CMFB settled, pinning D2 at 0 or 63.
     - high
     - CMFB preset while RST_N is low, BIAS_OK gates calibration, two idle frames precede it,
       and RST_N stays low for 6 us after VDDA reaches 1.62 V.
     - ``startup`` bench; logic bench with a late BIAS_OK; ``offset`` releases RST_N after
       BIAS_OK
   * - R6
     - Switches passing 0.7 to 1.1 V are near cut-off at ss_cold. A standard-threshold
       transmission gate at VCM is about 15 times weaker there than at tt.
     - high
     - Every such switch is an LVT transmission gate sized at ss_cold. A 1 um / 0.35 um LVT gate
       measured 21 kohm at 0.9 V at ss_cold, and the arrays are sized from that figure.
     - ``staircase_corners`` and ``offset`` at ss_cold, both met on the schematic
   * - R7
     - The 3-unit dummy cannot absorb the stage-1 top-plate parasitic Cp1 (40 to 90 fF), which
       makes full scale 0.78% low, 3.5 LSB at code 960.
     - high
     - REF1 = 1.0667 V (Ctot1 + Cp1)/Ctot1 with Cp1 from a typical block run, and REF2 = REF1/4.
     - ``cp1`` run recorded in the README; ``staircase`` at tt
   * - R8
     - The DNL budget used the combined models' MIM mismatch (0.47%.um) while the older card
       states 2.8%.um, and the stage-1 DAC error at codes 15 and 16 was missing from the offset
       budget.
     - medium
     - Sign-off and the model use the combined models, the stage-1 unit is 4 um, and the codes
       15 and 16 term is in the offset budget at 0.2 LSB.
     - ``offset_cal`` (met on the schematic); ``dnl`` waits for the error model (pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The routed sequencer's own delay was in no budget. Stage-2 group 1 switches at a falling
       edge and must settle before the next rising edge. Decks without the clock tree, flops and
       buffers see 5 ns, the routed block may leave 2 ns, and with a 1 ns switch time constant
       the error grows from 0.7 mV to 14 mV, about 2 LSB, with no redundancy to absorb it.
     - high
     - The sequencer's outputs and its comparator inputs each get a 1.5 ns budget. Whole-converter
       decks apply it at the d_cosim boundary (output delay of d_cosim, delay of the comparator
       bridges), and the stage-2 switches are sized to settle in the 3.5 ns that remain.
     - ``staircase`` and ``offset`` decks; ``flow`` bench (the budget is now 2.5 ns, see the
       review of the routed sequencer)
   * - S2
     - The offset was read as a whole code at a code edge. A shorted input ideally sits between
       codes 511 and 512, and a true offset of +2.9 LSB reads 514, which against mid-scale 512
       reports +2 and passes.
     - high
     - The offset is the mean code less 511.5, so codes 510 to 513 pass and 509 or 514 fail.
     - ``offset`` bench; the model will use the same definition

Review of the first cut
-----------------------

The netlists, benches and run logs of the first cut were read and its short benches rerun at
all three corners. Each finding below comes with the case that failed, and the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Bootstrapped switch at ff_hot with a full-scale 2.42 MHz input: 0.2 ns after ``on`` rises
       the capacitor's bottom plate falls to -0.46 V and its top plate 0.51 V below VDDA, n+
       drains and a p+ source forward-bias, and devices see up to 2.43 V.
     - high
     - Bottom plate held grounded until the gate has its charge, input joined through an LVT
       gate that never sees the boosted node, switch body isolated in a deep n-well on the
       bottom plate, 520 fF capacitor, gentler discharge, and the phases shaped locally by an
       RC so that no device touches the shared driver's ringing outputs.
     - ``stress`` bench, rows ``bootsw_forward_bias`` (met at every corner) and
       ``bootsw_terminal_voltage`` (met at tt and ss_cold, 2.004 V at ff_hot, pending with two
       recorded attempts); fault ``bootsw_bottom_plate_early``
   * - L2
     - No row saw comp1's trim, and its search ended five steps apart between two integration
       tolerances; the trim DAC was a step short 40 ns after a 48 to 16 step at ss_cold.
     - high
     - Cause: the breakpoint-free tanh clock of the converter decks let the time step run
       across comp1's evaluation. The clock is now a pulse source. The trim DAC settles to a
       quarter step for every search move, and the offset deck prints the stored trim code.
     - ``trim`` bench with mismatch, rows ``trim_residual`` and ``trim_range_sigma``;
       ``offset`` (``trim_code``)
   * - L3
     - Output common mode at the end of amplify outside +-20 mV. Traced to mismatch between the
       eighth-size CMFB replica and the OTA, amplified by the sense divider (-11.6, +21.9 and
       +24.3 mV over three mismatch samples of ``settle`` at ss_cold).
     - medium
     - Replica at half of a half circuit with the OTA's finger widths, sense capacitors 0.3 pF.
     - row ``amp_output_cm`` on ``settle`` at every corner without mismatch; ``offset`` prints
       the converter's own ``out_cm_mv`` under mismatch; pending ``output_cm_mismatch``
   * - L4
     - The loop bench held the CMFB node with a behavioural source and tied the top plates to
       the outputs, and GBW used the feedback factor at 1 kHz, 6 to 13% high.
     - medium
     - Operating point taken from a transient of the same deck at the end of amplify and held
       through 1 Gohm from fixed sources; GBW from the feedback factor at crossover.
     - ``loop`` (``beta_crossover``, ``held_diff_mv``, ``held_cm_mv``)
   * - L5
     - The switch bench loaded the switch with a grounded MIM; settle and loop left comp1, the
       switches and the calibration switch off the top plates.
     - medium
     - One amplify fixture (``benches/amplify.inc``) with every block on the top plates and
       CDAC2 and comp2 on the outputs; the stress bench drives the real stage-1 array, comp1,
       calibration switch and resamp; the start-up bench carries both arrays.
     - ``loop``, ``settle``, ``stress``, ``startup``
   * - L6
     - The trim DAC's common mode followed VDDA, so the trim gain doubled at ff_hot.
     - medium
     - Each side is a divider from VREFP1 centred on VCM.
     - ``blk_trimdac`` and ``trim``: common mode 0.900 V at every corner, referred step within
       -0.5% and +3.4% of tt
   * - L7
     - No transistor run went through power-up, BIAS_OK gating and the calibration after it.
     - medium
     - ``make powerup`` ramps both supplies, releases RST_N before BIAS_OK and converts after
       calibration.
     - power-up runs at ss_cold and ff_hot, recorded in the power-up note
   * - L8
     - CAL_START was level-triggered, a BIAS_OK loss kept DVALID and let the search store codes,
       and each decision was registered twice at one edge.
     - low
     - Rising-edge CAL_START, bias wait with DVALID and codes held on a BIAS_OK loss, loads kept
       through it, and one capture of every decision in the phase flop that uses it.
     - logic bench cases for each mode change; STATUS checked against the stored codes in
       every half cycle
   * - L9
     - The post-processor accepted two supply lines and a conversion numbered 1.7.
     - low
     - Both refused, as are repeated conversions and codes between two values.
     - ``tests/test_measure.py``
   * - L10
     - REF1 stood in three places with two values, and documents cited the plan loosely.
     - low
     - One include, ``benches/levels.inc``, for supplies, references and VCM; documents cite
       the Motnull architecture by title.
     - every deck includes it

Review of the routed sequencer
------------------------------

The routed sequencer changed a budget of the architecture, so the case that broke it is kept here
with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At the slow Liberty (ss, 100 C, 1.60 V, 5% derate) a phase output left the routed block
       2.46 ns after its clock edge: clock tree 0.92, flop 0.87, XOR of the two edge flops 0.37,
       output buffer 0.29 ns. The tree and one flop alone take 1.8 ns, so the 1.5 ns budget of S1
       cannot be met behind a clock tree. Two half-period paths through the correction adder
       also missed by 0.47 ns.
     - high
     - The budget is 2.5 ns, set once as ``seq_delay`` in ``benches/converter.inc``; the decks'
       d_cosim delay and the flow's output constraints both read it. Phases that change on one
       edge leave a flop directly, and the part of DOUT known before the last stage-2 decision
       is registered a cycle early. Stage 2 keeps 2.5 ns to settle; the staircase at ss_cold
       read the same codes with 2.5 and 3.0 ns as with 1.5 ns.
     - ``flow`` bench (slack at both corners), every whole-converter deck at 2.5 ns

Check of the finished converter at 1.62 V and 85 C
--------------------------------------------------

Found by running the finished converter at ff, 1.62 V, 85 C.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L11
     - PMOS cascodes in triode: OTA gain 41 dB, DNL -1 LSB.
     - high
     - Replica cascode bias, wider PMOS.
     - ``dnl_low_supply_hot``, ``sndr_low_supply_hot``
