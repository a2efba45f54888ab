* first pipeline stage: residue with bootstrapped sampling, two threshold comparators, encoder
.subckt stage1 vip vin vop von ps ph pr strobe tp tn dp dm vg vbp vbn vb vdd vss
* upper threshold +R/4 (tp - tn), lower threshold -R/4 (pair swapped)
xup vip vin tp tn strobe up_p up_n up_q up_qb vdd vss comparator
xlo vip vin tn tp strobe lo_p lo_n lo_q lo_qb vdd vss comparator
xenc up_p lo_n up_q lo_qb ph dp dm dap dan vdd vss stage_encoder
xres vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss stage1_residue
.ends
