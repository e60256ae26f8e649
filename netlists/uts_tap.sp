* uts_tap -- substrate tie (p+ under VSS) and well tie (n+ under VDD). Schematic written apart from the layout.
* No devices: the ties connect the substrate to VSS and the NWell to VDD.
.SUBCKT uts_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS uts_tap
