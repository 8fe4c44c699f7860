* garbled: a made-up extracted netlist whose capacitor value cannot be read
.subckt garbled D VSS
Cw0 D VSS 1x5f
.ends garbled
