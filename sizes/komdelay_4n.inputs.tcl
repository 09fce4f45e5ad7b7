# komdelay_4n sizing inputs

# 'komdelay-sizer size --delay 4n' reads this file and writes
# sizes/komdelay_4n.tcl. The 4 ns variant is not drawn. It takes its roles,
# device roles and budgets from the 8 ns element's inputs, shares that
# element's co-sized node, and takes the wiring and layout delay of its last
# extraction. ICTRL and the mirror are sized by the engine. Widths and
# lengths are in um.

set cell komdelay_4n
set base_inputs sizes/komdelay_8n.inputs.tcl
set iref_ua 38.0

# node and layout of the drawn 8 ns element
set node_sizes sizes/komdelay_8n_node.tcl
set layout_from sizes/komdelay_8n.tcl

# Budgets that differ from the 8 ns element's
#
# At 60 uA the shortest delay is 4.5 ns, so ICTRL may reach 150 uA. The
# mirror runs at 3 uA a square, because at the 8 ns element's 6.33 uA no
# length meets the current ratio of finding R11.
set budget_changes {
    ictrl_most            150
    mirror_square_current 3e-6
}
