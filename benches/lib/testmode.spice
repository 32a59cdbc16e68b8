* ------------------------------------------------------------------------------
* testmode.spice: sequencer RTL driving the test inputs
* ------------------------------------------------------------------------------
* The sequencer runs from the bench supply. It is reset for the first 100 ns
* and started by START pulses that each deck places across a CLK fall. Its
* synchronisers delay the sequence by two clock periods, so the first
* sequence of every deck starts on the CLK fall at 1.25 us from a pulse across
* the fall at 0.25 us.

.include sequencer_cosim.spice
VRST  RSTSRC  0 pwl(0 0 100n 0 101n {vdd})
VTEN  TENSRC  0 {vdd}
XBRS  RST_N   RSTSRC VDDB 0 sg13g2_buf_1
XBTE  TEST_EN TENSRC VDDB 0 sg13g2_buf_1
XBST  START   STASRC VDDB 0 sg13g2_buf_1
XSEQ  VDDB 0 CLK RST_N TEST_EN START FREEZE SHORT SELP SELN BUSY sequencer_cosim
