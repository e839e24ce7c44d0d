# Four flops within a few microns need no tree: the clock port drives them directly, so the
# routed netlist keeps the simulated one's clock net
set_cts_config -skip_nets clk
