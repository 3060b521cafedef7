* model cards in the form of the kit's resistor mismatch library
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]

.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+smm_rsh=five
+smm_w=0.01
