# The reset-release delay (u_pordly0, u_pordly1: sg13g2_dlygate4sd3_1 in rtl/mirto_ctrl.sv) is
# the design; the resizer takes them for buffers. Sourced after the placement's repair
# (POST_RESIZE_TCL), once por_n's fanout has been buffered: from there on nothing may remove or
# resize them. (Earlier, a dont_touch cell on por_n stops the resizer's buffering of that net.)
set_dont_touch [get_cells {u_pordly0 u_pordly1}]
