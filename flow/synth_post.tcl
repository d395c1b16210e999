# Synthesis hook

# Keep the clk125 root buffer, because clk125 is defined on its output and
# the resizer would otherwise remove it with the buffers of synthesis
set_dont_touch [get_cells u_clk125_root]
