* Front-end top level with its body in its own file

.include coil_gate.spice
.include bias.spice

.subckt toubal_rx rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd vss
.include top_blocks.spice
.ends toubal_rx
