* Ideal stand-ins for the detector quad, whose isolation figures are set by .param values

* The bare gate bare<j> is gate_gain<j> times RFIN<j> and reaches G<j> with gain 1.
* Every other gate, every replica gate and VB take rf_g<j>_<victim> times bare<j>, so
* with RFIN<j> driven alone each RF pair reads 20 log10 of that coefficient.
* At the IF, video<j> is video_gain<j> times D<j>. OUT<k> is its own video<k> plus
* if_d<j>_out<k> times every other video<j>, and REF<k> is if_d<j>_ref<k> times video<j>,
* so with D<j> driven alone a pair reads (if_d<j>_out<k> - if_d<j>_ref<k>) / (1 - if_d<j>_ref<j>).

.subckt detector_quad rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd vss
rsupply vdd vss 12k

* GATES
rt1 rfin1 vss 50
rt2 rfin2 vss 50
rt3 rfin3 vss 50
rt4 rfin4 vss 50
ebare1 bare1 vss rfin1 vss {gate_gain1}
ebare2 bare2 vss rfin2 vss {gate_gain2}
ebare3 bare3 vss rfin3 vss {gate_gain3}
ebare4 bare4 vss rfin4 vss {gate_gain4}

bgate1 g1 vss v = v(bare1, vss) + rf_g2_g1 * v(bare2, vss) +
+ rf_g3_g1 * v(bare3, vss) + rf_g4_g1 * v(bare4, vss)
bgate2 g2 vss v = v(bare2, vss) + rf_g1_g2 * v(bare1, vss) +
+ rf_g3_g2 * v(bare3, vss) + rf_g4_g2 * v(bare4, vss)
bgate3 g3 vss v = v(bare3, vss) + rf_g1_g3 * v(bare1, vss) +
+ rf_g2_g3 * v(bare2, vss) + rf_g4_g3 * v(bare4, vss)
bgate4 g4 vss v = v(bare4, vss) + rf_g1_g4 * v(bare1, vss) +
+ rf_g2_g4 * v(bare2, vss) + rf_g3_g4 * v(bare3, vss)

* REPLICA GATES AND VB
breplica1 gr1 vss v = rf_g1_gr1 * v(bare1, vss) + rf_g2_gr1 * v(bare2, vss) +
+ rf_g3_gr1 * v(bare3, vss) + rf_g4_gr1 * v(bare4, vss)
breplica2 gr2 vss v = rf_g1_gr2 * v(bare1, vss) + rf_g2_gr2 * v(bare2, vss) +
+ rf_g3_gr2 * v(bare3, vss) + rf_g4_gr2 * v(bare4, vss)
breplica3 gr3 vss v = rf_g1_gr3 * v(bare1, vss) + rf_g2_gr3 * v(bare2, vss) +
+ rf_g3_gr3 * v(bare3, vss) + rf_g4_gr3 * v(bare4, vss)
breplica4 gr4 vss v = rf_g1_gr4 * v(bare1, vss) + rf_g2_gr4 * v(bare2, vss) +
+ rf_g3_gr4 * v(bare3, vss) + rf_g4_gr4 * v(bare4, vss)
bbias vb vss v = rf_g1_vb * v(bare1, vss) + rf_g2_vb * v(bare2, vss) +
+ rf_g3_vb * v(bare3, vss) + rf_g4_vb * v(bare4, vss)

* DRAINS AND OUTPUTS
rdrain1 d1 vss 1k
rdrain2 d2 vss 1k
rdrain3 d3 vss 1k
rdrain4 d4 vss 1k
evideo1 video1 vss d1 vss {video_gain1}
evideo2 video2 vss d2 vss {video_gain2}
evideo3 video3 vss d3 vss {video_gain3}
evideo4 video4 vss d4 vss {video_gain4}

bout1 out1 vss v = v(video1, vss) + if_d2_out1 * v(video2, vss) +
+ if_d3_out1 * v(video3, vss) + if_d4_out1 * v(video4, vss)
bout2 out2 vss v = v(video2, vss) + if_d1_out2 * v(video1, vss) +
+ if_d3_out2 * v(video3, vss) + if_d4_out2 * v(video4, vss)
bout3 out3 vss v = v(video3, vss) + if_d1_out3 * v(video1, vss) +
+ if_d2_out3 * v(video2, vss) + if_d4_out3 * v(video4, vss)
bout4 out4 vss v = v(video4, vss) + if_d1_out4 * v(video1, vss) +
+ if_d2_out4 * v(video2, vss) + if_d3_out4 * v(video3, vss)

bref1 ref1 vss v = if_d1_ref1 * v(video1, vss) + if_d2_ref1 * v(video2, vss) +
+ if_d3_ref1 * v(video3, vss) + if_d4_ref1 * v(video4, vss)
bref2 ref2 vss v = if_d1_ref2 * v(video1, vss) + if_d2_ref2 * v(video2, vss) +
+ if_d3_ref2 * v(video3, vss) + if_d4_ref2 * v(video4, vss)
bref3 ref3 vss v = if_d1_ref3 * v(video1, vss) + if_d2_ref3 * v(video2, vss) +
+ if_d3_ref3 * v(video3, vss) + if_d4_ref3 * v(video4, vss)
bref4 ref4 vss v = if_d1_ref4 * v(video1, vss) + if_d2_ref4 * v(video2, vss) +
+ if_d3_ref4 * v(video3, vss) + if_d4_ref4 * v(video4, vss)
.ends detector_quad
