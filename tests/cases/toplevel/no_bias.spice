* Front-end top level without its bias block

.include coil_gate.spice

.subckt toubal_rx rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd vss
xlg lga g coil_gate
.ends toubal_rx
