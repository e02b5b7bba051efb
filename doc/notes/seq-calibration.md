# Sequencer calibration schedule and tester controls

The sequencer (`rtl/motnull_seq.sv`) follows the frame timing and calibration of "Blocks, ports and sequencer timing". This note records the choices that the block document leaves open, so that a whole-converter deck and a tester know what to expect.

## Frame modes

Every mode lasts whole frames and changes at a frame boundary (R0). The first rising edge after RST_N rises starts frame 0.

| Mode | Frames | Stage 1 | resamp | Stage 2 in cycles 10 to 19 |
|---|---|---|---|---|
| Bias wait | until the synchronised BIAS_OK is high at a boundary; entered from any mode at a boundary where it is low | reset state, cal = 1 | reset | tops and bottoms at VCM |
| Idle | 2 | cal from R0 to R4, groups at mid | normal frame | tracks and samples at R19 |
| Trim search | 3 | cal = 1 for the whole frame, groups at mid | held in reset | tops and bottoms at VCM |
| Offset conversions | 5 | cal from R0 to R4, groups at mid, D1 = 16 | normal frame | tracks and samples at R19 |
| Normal conversion | until CAL_START, TRIM_LOAD or a BIAS_OK loss | samp from R0 to R4, decisions 1 to 5 | normal frame | tracks and samples at R19 |

Stage 2 resolves the residue of the previous frame in cycles 0 to 5 whenever that frame amplified one, so the last residue of one mode is still converted in the first frame of the next. A frame in trim search amplifies nothing, and the frame after it has en2 low in cycles 0 to 5.

## Trim search

We run two search steps per frame, one in cycles 0 to 9 and one in cycles 10 to 19. Each step sets its trial code at R0 or R10, and comp1 votes at R4, R5 and R6 (or R14 to R16), with en1 high from F3 to F6 (or F13 to F16). That is 4 cycles of trim DAC settling before the first vote, exactly. The bit is kept when at most one of the three votes is 1. The search starts from code 32 and the sixth bit is resolved at R0 of the first offset frame. During the search the top plates stay on VCM through the calibration switches and resamp stays in reset, because comp1 must not see the OTA inputs of an amplify phase.

## Offset conversions

The residues of offset frames 1 to 4 are counted. For them, s2_cal replaces s2_calmid from F19 of the frame that amplified the residue to F5 of the frame that converts it. The four codes are converted in offset frames 2 to 5, and OFFSET is stored at R6 of frame 5 as floor((sum of (D2 - 32) + 2) / 4). This is the mean rounded half up, so a mean of +0.5 gives +1 and a mean of -0.5 gives 0. The residue of offset frame 5 is converted in the first normal frame without s2_cal and is discarded.

DVALID is high only for residues of an input sample. The first normal frame after a calibration therefore has no DVALID, and the first DOUT comes at R6 of the second normal frame.

A calibration takes 10 frames (2 us) after the first boundary at which the synchronised BIAS_OK is high, which is 2 to 22 cycles after BIAS_OK rises. This is longer than the estimate of about 140 cycles in "Motnull architecture" (Calibration and correction), because the trim search takes three frames and the offset step five. A CAL_START with BIAS_OK high skips the idle frames and takes 8 frames.

## CAL_START and TRIM_LOAD

Both pins pass a two-flop synchroniser, like BIAS_OK, and must stay high for at least 2 clock cycles.

| Input | Accepted | Effect at the next frame boundary |
|---|---|---|
| CAL_START, rising edge | in normal conversion; in other modes the edge only clears a pending load (below) | trim search and offset conversions |
| TRIM_LOAD | in every mode, also before BIAS_OK | {trim, OFFSET} = TRIM_IN[11:0], normal conversion (bias wait while BIAS_OK is low), any calibration stopped or skipped |
| BIAS_OK low | in every mode | bias wait; DVALID held low, trim search and offset steps frozen |

CAL_START acts on its rising edge, so a level held high for many frames calibrates once. An edge that arrives while a calibration runs is ignored, because that calibration already gives fresh codes.

TRIM_IN is captured while the synchronised TRIM_LOAD is high, so it must be stable from the rise of TRIM_LOAD until 2 cycles after its fall. Loaded codes are kept through a BIAS_OK loss: when BIAS_OK returns, the sequencer runs the two idle frames and converts with them, without a trim search. A CAL_START edge clears that, and the next BIAS_OK then starts a full calibration. TRIM_LOAD held high reloads at every boundary.

When the synchronised BIAS_OK falls, the trim and offset steps stop updating at once, so no code is stored from decisions made without bias, and DVALID stays low for every residue amplified in a frame that saw BIAS_OK low. At the next boundary the sequencer enters bias wait, and a whole calibration follows BIAS_OK's return (or the idle frames alone after a load).

## Decisions

Each comparator decision is registered once. The phase flop that switches a group at the falling edge takes comp1 or comp2 directly, and the decisions that later frames and DOUT need are read back from the up and down phases while the groups still hold them: stage-1 code at R19, stage-2 code at F5 (its sixth bit, which switches nothing, is registered there from comp2). A late comparator output can therefore no longer store one bit and switch the other.

STATUS[11:0] is {trim, OFFSET} of the registers in use, and it follows the trial codes during a trim search. TRIM_FLAG is registered with them and is high when trim is 0 or 63 or OFFSET is -32 or +31.

## Verification

| Run | Command | Result |
|---|---|---|
| Self-checking testbench, Icarus 13.0 | `make logic` | failures = 0, screen_failures = 0 |
| Reset test, Icarus 13.0 | `make reset` | unknown_outputs = 0 |
| Library build, Verilator 5.046 | `make cosim` | port order checked |

The testbench drives the sequencer through `motnull_cosim` with a behavioural model of the analog blocks and checks 2288 conversions, every half cycle of the normal frames against the frame timing table, the cycle-19 edge order, the return of CDAC2 to VCM at F5, 13 calibrations (with offsets of ±0.3, ±0.7, +10.3 and -20.7 LSB, means of exactly ±0.5 LSB, and one vote in three flipped), a BIAS_OK 3 us late, the status bus, flag and TRIM_LOAD, and the mode changes: CAL_START held high for 40 frames (one calibration), CAL_START edges during a trim search and during the offset conversions (ignored), BIAS_OK low for 400 cycles in conversion with a CAL_START edge meanwhile and for 300 cycles in a trim search (no DVALID, no search, STATUS unchanged, a whole calibration afterwards), and TRIM_LOAD before BIAS_OK (codes on STATUS at once, conversions without a search once BIAS_OK rises). STATUS and the trim DAC code are compared in every half cycle with the codes that the bench expects in store, whenever it knows them. The sequencer before these changes fails the new cases: 5 calibrations in the 40 frames, 20 DVALID cycles with BIAS_OK low, and STATUS moving during the search with BIAS_OK low. A scratch ngspice deck (not kept in the repository) with the library in d_cosim and comparator stand-ins gave the expected trim code, OFFSET and DOUT, with s2_top opening 1.63 ns after R19 and amp, rst and s2_trk changing 1.61 ns after F19. The OpenROAD flow has not been run on this RTL yet.
