* pipeline stages 2-7: residue scaled by r^(k-1), two threshold comparators, encoder
.subckt stage vip vin vop von ps ph pr strobe tp tn dp dm vg vbp vbn vb vdd vss scale=1
xup vip vin tp tn strobe up_p up_n up_q up_qb vdd vss comparator
xlo vip vin tn tp strobe lo_p lo_n lo_q lo_qb vdd vss comparator
xenc up_p lo_n up_q lo_qb ph dp dm dap dan vdd vss stage_encoder
xres vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss residue_stage scale={scale}
.ends
