# mirto_ctrl constraints (ns, pF). The write protocol (architecture, 'Modes and sequences'): at
# each rising edge of en, trim[3:0] is stored for the band on `band`; band and trim are stable
# >= 5 ns around that edge, and en's edges are >= 20 ns apart. por_n comes from the POR: it falls
# at any time (asynchronous reset of the stored codes) and rises once per power-up.
current_design mirto_ctrl

set clk_period  40.0   ;# en: a write at most every 40 ns, high and low >= 20 ns each
set pin_window   5.0   ;# band, trim stable 5 ns before and after each write edge
set por_period 1000.0  ;# por_n rises once per power-up: the period only spaces its checks

# The write strobe wr = en & (por_n through two delay cells) clocks the stored codes.
create_clock -name en -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports en]

# Inputs: band and trim change no sooner than 5 ns after a write edge and settle 5 ns before the
# next one.
set pins [get_ports {band trim[*]}]
set_input_delay -clock en -max [expr {$clk_period - $pin_window}] $pins
set_input_delay -clock en -min $pin_window                        $pins

# Drivers: a kit buffer's edge at each input (the POR's own output stage is not modelled here).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {por_n en band trim[*]}]

# Outputs feed the kit buffers of mirto_drv (their A pins from the kit's Liberty) plus ~5 fF of
# wire each; codes and states settle before the next en edge.
set_load 0.037  [get_ports {sw[3]}]                  ;# 2 x buf_16 (15.9 fF each)
set_load 0.021  [get_ports {sw[2]}]                  ;# buf_16
set_load 0.013  [get_ports {sw[1]}]                  ;# buf_8 (8.0 fF)
set_load 0.0085 [get_ports {sw[0]}]                  ;# buf_4 (3.5 fF)
set_load 0.0075 [get_ports {swb[*]}]                 ;# buf_2 each (2.5 fF)
set_load 0.0085 [get_ports {tail_on tail_hi bsw_on}] ;# buf_4 each
set_output_delay -clock en -max 0.0 [all_outputs]
set_output_delay -clock en -min 0.0 [all_outputs]

# por_n's rise is the second strobe: with en already high, it writes the pins through the two
# delay cells, after it has released the flops' RESET_B. It is a clock of its own, asynchronous to
# en, once the tree is built: the tree builder would otherwise balance RESET_B against CK and
# undo the release delay. Before the tree, por_n is an asynchronous input (buffered as data).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name por -period $por_period [get_ports por_n]
  set_clock_groups -asynchronous -group [get_clocks en] -group [get_clocks por]
  # Recovery: RESET_B's release against the strobe that the same rise of por_n makes (a zero-
  # cycle check), not against the next one.
  set_multicycle_path 0 -setup -from [get_ports por_n] -to [all_registers -async_pins]
  # band and trim are stable around that strobe too.
  set_input_delay -clock por -max [expr {$por_period - $pin_window}] $pins -add_delay
  set_input_delay -clock por -min $pin_window                        $pins -add_delay
}
