# Keep the clock buffer

set_dont_touch [get_cells ctl_buffer.driver]
