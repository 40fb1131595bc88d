* jms_tap_1 schematic
* Well and substrate ties only, so the cell holds no device.

.SUBCKT jms_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
