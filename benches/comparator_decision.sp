comparator decision time at 10 mV overdrive with its stage encoder load
.param vcm={0.55*vdd} od=0.01

* supplies: comparator alone on vddc for its energy
VDDC vddc 0 {vdd}
VDDE vdde 0 {vdd}

* input: -od, +od, -od in three cycles, 1.5 kohm follower and 100 ff
VIP sip 0 PWL(0 {vcm-od/2} 13.5n {vcm-od/2} 13.6n {vcm+od/2} 26n {vcm+od/2} 26.1n {vcm-od/2})
VIN sin 0 PWL(0 {vcm+od/2} 13.5n {vcm+od/2} 13.6n {vcm-od/2} 26n {vcm-od/2} 26.1n {vcm+od/2})
RIP sip inp 1.5k
RIN sin inn 1.5k
CIP inp 0 100f
CIN inn 0 100f

* threshold pair at vcm: decoupled ladder taps
VR vr 0 {vcm}
RRP vr rp 3k
RRN vr rn 3k
CRP rp 0 1p
CRN rn 0 1p

* strobe: 50 ps edges, clock driver output resistance
VCK ck 0 PULSE(0 {vdd} 6.25n 50p 50p 6.2n 12.5n)
RCK ck clk 100

* hold phase for the encoder check
VH hold 0 PWL(0 0 15n 0 15.05n {vdd} 24n {vdd} 24.05n 0 34n 0 34.05n {vdd})

XDUT inp inn rp rn clk outp outn q qb vddc 0 comparator
XENC outp outn q qb hold dp dm dap dan vdde 0 stage_encoder

* loads: logic bridges on q, qb; correction logic on dp, dm; slice drivers on dap, dan
CBQ q 0 10f
CBQB qb 0 10f
CDP dp 0 10f
CDM dm 0 10f
CDAP dap 0 20f
CDAN dan 0 20f

.ic v(q)={vdd} v(qb)=0
.control
tran 5p 37.5n
let v = v(vddc)[0]
let half = v/2
let od = 0.01

* clock to latched decision, both polarities
meas tran tq TRIG v(clk) VAL=$&half RISE=2 TARG v(q) VAL=$&half RISE=1
meas tran tqb TRIG v(clk) VAL=$&half RISE=3 TARG v(qb) VAL=$&half RISE=2
meas tran toutp TRIG v(clk) VAL=$&half RISE=2 TARG v(outp) VAL=$&half RISE=1
meas tran toutn TRIG v(clk) VAL=$&half RISE=3 TARG v(outn) VAL=$&half RISE=2

* energy of one decision and reset
meas tran qc INTEG i(vddc) FROM=18.65n TO=31.15n

* loser glitch on the raw outputs and dap/dan with hold high
meas tran glitch_outn MAX v(outn) FROM=18.75n TO=24n
meas tran glitch_dan MAX v(dan) FROM=18.75n TO=24n
meas tran lose_x MIN v(xdut.xr) FROM=18.75n TO=24n

* kick-back on the differential input
let vd = v(inp) - v(inn)
meas tran kick_hi MAX vd FROM=18.75n TO=24n
meas tran kick_lo MIN vd FROM=18.75n TO=24n

* encoder truth: reset with hold high, hold and cp, hold low, hold and cm
meas tran e1dap FIND v(dap) AT=16n
meas tran e1dan FIND v(dan) AT=16n
meas tran e1dp FIND v(dp) AT=16n
meas tran e1dm FIND v(dm) AT=16n
meas tran e2dap FIND v(dap) AT=23n
meas tran e2dan FIND v(dan) AT=23n
meas tran e2dp FIND v(dp) AT=23n
meas tran e2dm FIND v(dm) AT=23n
meas tran e3dap FIND v(dap) AT=32.5n
meas tran e3dan FIND v(dan) AT=32.5n
meas tran e3dp FIND v(dp) AT=32.5n
meas tran e3dm FIND v(dm) AT=32.5n
meas tran e4dap FIND v(dap) AT=36.5n
meas tran e4dan FIND v(dan) AT=36.5n
meas tran e4dp FIND v(dp) AT=36.5n
meas tran e4dm FIND v(dm) AT=36.5n

let hi = 0.8*v
let lo = 0.2*v
let ok1 = (e1dap lt lo) and (e1dan lt lo) and (e1dp lt lo) and (e1dm gt hi)
let ok2 = (e2dap gt hi) and (e2dan lt lo) and (e2dp gt hi) and (e2dm lt lo)
let ok3 = (e3dap lt lo) and (e3dan lt lo) and (e3dp lt lo) and (e3dm gt hi)
let ok4 = (e4dap lt lo) and (e4dan gt hi) and (e4dp lt lo) and (e4dm gt hi)
let encoder_ok = ok1 and ok2 and ok3 and ok4
let decision_ns = 1e9*max(vecmax(tq), vecmax(tqb))
let raw_ns = 1e9*max(vecmax(toutp), vecmax(toutn))
let energy_pj = -1e12*qc*v
let glitch_mv = 1000*max(glitch_outn, glitch_dan)
let kick_mv = 1000*max(kick_hi - od, -od - kick_lo)
let loser_v = lose_x
echo "decision_ns = $&decision_ns"
echo "raw_ns = $&raw_ns"
echo "energy_pj = $&energy_pj"
echo "glitch_mv = $&glitch_mv"
echo "kick_mv = $&kick_mv"
echo "loser_v = $&loser_v"
echo "encoder_ok = $&encoder_ok"
.endc
.end
