comparator trip point of stage 1's upper threshold against input common mode
.param vcm={0.55*vdd} thr={0.0439*vdd}

* input: vcm, a common-mode shift and a searched differential step
VCM cm0 0 {vcm}
VCS cm cm0 DC 0
VDP sip cm DC 0
VDN sin cm DC 0
RIP sip inp 1.5k
RIN sin inn 1.5k
CIP inp 0 100f
CIN inn 0 100f

* threshold pair: ladder taps vcm +- r1/8, decoupled
VRP vrp 0 {vcm+thr/2}
VRN vrn 0 {vcm-thr/2}
RRP vrp rp 3k
RRN vrn rn 3k
CRP rp 0 1p
CRN rn 0 1p

* one strobe after a reset, 50 ps edges
VDDC vddc 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 0.5n 50p 50p 5n 12n)
RCK ck clk 100

XDUT inp inn rp rn clk outp outn q qb vddc 0 comparator
XENC outp outn q qb 0 dp dm dap dan vddc 0 stage_encoder

* loads as in comparator_decision
CBQ q 0 10f
CBQB qb 0 10f
CDP dp 0 10f
CDM dm 0 10f
CDAP dap 0 20f
CDAN dan 0 20f

.ic v(q)=0 v(qb)={vdd}

.control
let trips = vector(3)
let errors = 0
let k = 0
foreach shift -0.05 0 0.05
  alter vcs dc = $shift
  let x = 0.08
  let step = 0.04
  let n = 0
  while n lt 12
    let hx = x/2
    let mhx = -x/2
    alter vdp dc = $&hx
    alter vdn dc = $&mhx
    tran 10p 2.5n
    let half = v(vddc)[0]/2
    meas tran vq FIND v(q) AT=2.4n
    meas tran vqb FIND v(qb) AT=2.4n
    meas tran vop FIND v(outp) AT=2.4n
    meas tran von FIND v(outn) AT=2.4n
    let pos = vq gt half
    let consistent = (pos eq (vop gt half)) and ((vqb gt half) ne pos) and ((von gt half) ne pos)
    if consistent eq 0
      let errors = errors + 1
    end
    if pos
      let x = x - step
    else
      let x = x + step
    end
    let step = step/2
    destroy
    let n = n + 1
  end
  let trips[k] = 1000*x
  let k = k + 1
end
let trip_lo_mv = trips[0]
let trip_mid_mv = trips[1]
let trip_hi_mv = trips[2]
let cm_shift_mv = max(abs(trip_lo_mv - trip_mid_mv), abs(trip_hi_mv - trip_mid_mv))
echo "trip_lo_mv = $&trip_lo_mv"
echo "trip_mid_mv = $&trip_mid_mv"
echo "trip_hi_mv = $&trip_hi_mv"
echo "cm_shift_mv = $&cm_shift_mv"
echo "search_errors = $&errors"
.endc
.end
