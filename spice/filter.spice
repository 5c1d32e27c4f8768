* filter: the core and the outputs, drawn as one block

* A and B stay inside the block. NA keeps a pin so that benches can hold it.
.subckt filter VDD VSS ENB IN NA VPB VG2 VC1 VC2 BP LP
xcore VDD VSS ENB IN NA VPB VG2 VC1 VC2 core
xout VSS IN NA VG2 VC1 VC2 BP LP outputs
.ends filter
