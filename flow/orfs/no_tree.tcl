# No clock tree

# Skip CLK and every net behind it. CLK feeds the timing chain directly, and the chain's gates
# already drive the latches and outputs at the sizes that the transistor benches were run with.
set_cts_config -skip_nets [get_nets CLK]
