// d_cosim output numbers of the sequencer, as listed in the block document
package motnull_pins;
  localparam int SAMP = 0;
  localparam int CAL = 1;
  localparam int S1_UP = 2;        // group K at S1_UP + K - 1
  localparam int S1_DN = 7;
  localparam int S1_MID = 12;
  localparam int CF_AMP = 17;
  localparam int CF_VCM = 18;
  localparam int EN1 = 19;
  localparam int AMP = 20;
  localparam int RSTIN = 21;
  localparam int RST = 22;
  localparam int S2_TOP = 23;
  localparam int S2_TRK = 24;
  localparam int S2_UP = 25;
  localparam int S2_DN = 30;
  localparam int S2_MID = 35;
  localparam int S2_REST = 40;
  localparam int S2_CAL = 41;
  localparam int S2_CALMID = 42;
  localparam int EN2 = 43;
  localparam int TRIM = 44;        // trim[5] first
  localparam int DOUT = 50;        // dout[9] first
  localparam int DVALID = 60;
  localparam int STATUS = 61;      // status[11] first
  localparam int TRIM_FLAG = 73;
  localparam int SPARE = 74;
  localparam int OUTPUTS = 75;
endpackage
