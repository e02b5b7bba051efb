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
     - ``staircase`` and ``offset`` decks; the flow's input and output constraints are not built
       yet (pending row ``seq_io_budget``)
   * - S2
     - The offset was read as a whole code at a code edge. A shorted input ideally sits between
       codes 511 and 512, and a true offset of +2.9 LSB reads 514, which against mid-scale 512
       reports +2 and passes.
     - high
     - The offset is the mean code less 511.5, so codes 510 to 513 pass and 509 or 514 fail.
     - ``offset`` bench; the model will use the same definition
