# pre drives about 90 fF of the strip's control block, and the precharge gates turn off from this
# buffer's edge. Without this the floorplan's timing repair removes it and the placer puts an
# sg13g2_buf_1 on the port instead.
set_dont_touch [get_cells pre_buffer]
