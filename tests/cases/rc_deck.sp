* two levels above a drawn cell
.subckt top VDD VSS IN
xblk VDD VSS IN NA pair
cwire NA VSS 1f
.ends top
.subckt pair VDD VSS IN NA
.ends pair
vdd VDD 0 1.8
xdut VDD 0 IN top
.control
op
.endc
.end
