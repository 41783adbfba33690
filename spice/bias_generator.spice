* bias generator, ports only until the generator is sized
.subckt bias_generator vdd vss vg1 sink_gate env_ref
.ends bias_generator
