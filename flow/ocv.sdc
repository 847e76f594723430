# On-chip variation: every cell and net delay 5% late on the late path and 5%
# early on the early path, clock and data alike. The flow's implementation and
# its sign-off timing both read this file.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
