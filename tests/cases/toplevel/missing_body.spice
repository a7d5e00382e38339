* Front-end top level whose body is missing

.subckt toubal_rx rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd vss
.include absent_blocks.spice
.ends toubal_rx
