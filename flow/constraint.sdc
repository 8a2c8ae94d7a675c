# ---------------------------------------------------------------------------
# constraint.sdc  Clocks, pins and the self-clearing enable
# ---------------------------------------------------------------------------

current_design ratwake_logic

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

# One chip at 8.192 kb/s, the faster rate
set chip_period [expr {1.0e9 / 16384.0}]

# DIN's edges fall on chip boundaries and clock the enable register.
create_clock -name din -period $chip_period \
    -waveform [list 0 [expr {0.5 * $chip_period}]] [get_ports din]

# CLK samples DDIN in the middle of its chip, 0.6 chip after DIN's edge.
create_clock -name clk -period $chip_period \
    -waveform [list [expr {0.6 * $chip_period}] [expr {1.1 * $chip_period}]] [get_ports clk]

# The recovered clock may sample anywhere from 0.25 to 0.75 of DDIN's chip,
# so a quarter chip of uncertainty stands between the two clocks. It covers
# DDIN's setup and hold and the recovery and removal of both clears.
set_clock_uncertainty -from [get_clocks din] -to [get_clocks clk] [expr {0.25 * $chip_period}]
set_clock_uncertainty -from [get_clocks clk] -to [get_clocks din] [expr {0.25 * $chip_period}]

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

# DDIN is DIN through the delay element
set_input_delay [expr {0.1 * $chip_period}] -clock din [get_ports ddin]

set_output_delay 0 -clock din [get_ports en]
set_output_delay 0 -clock clk [get_ports wu]

# The host sets CW, THR and LEN while the receiver is idle and releases
# RST_N while DIN is quiet, so none of them is timed against either clock.
set_false_path -from [get_ports {cw[*] thr[*] len rst_n}]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Self-clearing enable
# ---------------------------------------------------------------------------

# FINISH clears EN, and EN low resets FINISH. OpenSTA keeps the registers'
# clear-to-output arcs off, so the loop stays open: the release of EN's clear
# is timed as FINISH falling at CLK, against DIN, and the release of the CLK
# domain as EN rising at DIN, against CLK. The first leaves out the loop's
# own delay, under a nanosecond. run.py checks the clear pulse's width from
# the arc delays round the loop.
