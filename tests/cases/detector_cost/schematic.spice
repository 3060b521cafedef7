* quad_piece, as the schematic writer spells it

.SUBCKT quad_piece
+ OUT1 REF1 VDD VSS
* No parameters

xm1
+ VDD G OUT1 VSS
+ sg13_lv_nmos
+ w='30u' l='1u' ng='6' m='1'

xm2
+ VDD G REF1 VSS
+ sg13_lv_nmos
+ w='30u' l='1u' ng='6' m='2'

xrl
+ REF1 VDD VSS
+ rhigh
+ w='0.5u' l='43.7u' m='1'

.ENDS
