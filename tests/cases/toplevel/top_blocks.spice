* Front-end blocks
xlg lga g coil_gate
xbias en gr byp vb vb3 vbs vbmix vblo vbp ilo hg hgb bp vdd vss bias
cw_vb vb vss 30f
