# komdelay_16n sizing inputs

# 'komdelay-sizer size --delay 16n' reads this file and writes
# sizes/komdelay_16n.tcl. The 16 ns variant is not drawn. It takes its
# roles, device roles and budgets from the 8 ns element's inputs, shares that
# element's co-sized node, and takes the wiring and layout delay of its last
# extraction. ICTRL and the mirror are sized by the engine. Widths and
# lengths are in um.

set cell komdelay_16n
set base_inputs sizes/komdelay_8n.inputs.tcl
set iref_ua 8.0

# node and layout of the drawn 8 ns element
set node_sizes sizes/komdelay_8n_node.tcl
set layout_from sizes/komdelay_8n.tcl

# Budgets that differ from the 8 ns element's
#
# 16 ns plus t'd does not fit in the 20 ns half period of a 25 MHz clock,
# so the variant is sized and characterised at 12.5 MHz.
set budget_changes {
    half_period 40
}
