comparator input-referred offset by successive search on the latched decision
.param mc_mm_switch=1
.param vcm={0.55*vdd}

* input: vcm plus a searched differential step, 1.5 kohm follower and 100 ff
VCM cm 0 {vcm}
VDP sip cm DC 0
VDN sin cm DC 0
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

* latch starts negative every step; a positive decision must set it
.ic v(q)=0 v(qb)={vdd}

.control
let x = 0
let step = 0.04
let errors = 0
let n = 0
while n lt 11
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
  destroy tran1
  let n = n + 1
end
let offset_mv = 1000*x
echo "offset_mv = $&offset_mv"
echo "search_errors = $&errors"
.endc
.end
