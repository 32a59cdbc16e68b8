# ------------------------------------------------------------------------------
# constraint.sdc: timing of the test sequencer
# ------------------------------------------------------------------------------

current_design sequencer

# ---- Clock ---------------------------------------------------------------------
# CLK is high for track. The registers switch on its fall.
create_clock -name CLK -period 500 -waveform {0 250} [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---- Drive and load ------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# ---- Outputs to the analog core -------------------------------------------------
# The clock generator and the test multiplexer act on the outputs at the next
# rise of CLK, so 50 ns is kept back for the kit buffers and gates ahead of it.
set_output_delay -max 50 -clock CLK [all_outputs]
set_output_delay -min 0  -clock CLK [all_outputs]

# ---- Asynchronous inputs ---------------------------------------------------------
set asynchronous [get_ports {start test_en rst_n}]
set_input_delay 0 -clock CLK $asynchronous

# start and test_en come from the tester at any time and enter through two-flop
# synchronisers, so only the wire to the first stage is bounded and its hold
# is not checked.
set_max_delay 20 -ignore_clock_latency -from [get_ports {start test_en}]
set_false_path -hold -from [get_ports {start test_en}]

# rst_n is released while test_en is low. Every register then loads its reset
# value again on the first edge, except the synchronisers' first stages, which
# absorb a late release as they absorb their inputs. Recovery is bounded like
# a synchroniser input and removal is not checked.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
