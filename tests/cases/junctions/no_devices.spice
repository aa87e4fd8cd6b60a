* Case: a schematic without thick-oxide devices
.subckt no_devices_case A B
R1 A B 1k
.ends
