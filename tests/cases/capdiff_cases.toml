# Capacitance difference test cases

# Each case names a netlist in capdiff/ and gives either the figures it must print,
# in fF, or the start of the error it must raise.

# csp 10 + 2, csn 7 + 2, inp 1.5, inn 1.2, loip 4 + 1, loin 4.5, loqp 1 + 3, loqn 3,
# ifip 20, ifin 19 (on a continuation line), ifqp 20, ifqn 24
[known]
netlist = "known.spice"
diff_cs_ff = 3.0
diff_in_ff = 0.3
diff_loi_ff = 0.5
diff_loq_ff = 1.0
diff_ifi_ff = 1.0
diff_ifq_ff = -4.0
diff_max_ff = 4.0
c_csp_ff = 12.0
c_ifin_c_ff = 19.0

# every pair exchanged, so every sign flips and the largest stays on ifqp and ifqn
[exchanged]
netlist = "exchanged.spice"
diff_cs_ff = -3.0
diff_in_ff = -0.3
diff_loi_ff = -0.5
diff_loq_ff = -1.0
diff_ifi_ff = -1.0
diff_ifq_ff = 4.0
diff_max_ff = 4.0

# csp 5 fF higher, so the largest moves to the first pair
[csp_high]
netlist = "csp_high.spice"
diff_cs_ff = 8.0
diff_ifq_ff = -4.0
diff_max_ff = 8.0

[garbled_value]
netlist = "garbled_value.spice"
error = "C8 has no value"

[garbled_line]
netlist = "garbled_line.spice"
error = "capacitor line is not"

[missing_net]
netlist = "missing_net.spice"
error = "net loqn_g has no capacitor"

[missing_port]
netlist = "missing_port.spice"
error = "net ifqn_c is not in mixer_core"

[other_cell]
netlist = "other_cell.spice"
error = "no subcircuit mixer_core"

[no_ends]
netlist = "no_ends.spice"
error = "subcircuit mixer_core has no .ends"

[missing_file]
netlist = "absent.spice"
error = "can't read"
