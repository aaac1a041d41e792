# The word clock is defined on this buffer's output
set_dont_touch [get_cells u_word_clk_buf]
