* viobiq top level

* Wire loads are estimates for the nets between the leaves, at about 0.1 fF per um of
* met1/met2 with fringe, for the lengths that a floor plan of the four blocks gives.

.subckt viobiq VDD VSS EN IN BP LP
xref VDD VSS ENI ENB VBN VBP bias_ref
xmir VDD VSS EN ENB ENI VBN VBP VPB VG2 VC1 VC2 bias_mirror
xfilt VDD VSS ENB IN NA VPB VG2 VC1 VC2 BP LP filter

* enable, 150 um across the block
cwenb ENB VSS 15f
cweni ENI VSS 6f
* reference lines, 60 um
cwvbn VBN VSS 6f
cwvbp VBP VSS 6f
* gate lines to the core, 80 um
cwvpb VPB VSS 8f
cwvg2 VG2 VSS 8f
cwvc1 VC1 VSS 8f
cwvc2 VC2 VSS 8f
.ends viobiq
