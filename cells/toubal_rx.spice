* Toubal receive front-end, top level

.include coil_gate.spice
.include coil_degen.spice
.include balun.spice
.include lna_core.spice
.include lna.spice
.include mixer_core.spice
.include mixer_io.spice
.include bias.spice

.subckt toubal_rx rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd vss
.include toubal_rx_blocks.spice
.ends toubal_rx
