mica-lift regulator loop gain by voltage injection at the divider input, bleed low and high, settled and cold pump, and through the bleed fade
.param code=0
.include ../build/taps/vreg.inc
.include pump_load.inc
.param rpump={pump_rin0 + (pump_rin63 - pump_rin0)*code/63}
.param cpump={pump_cin0 + (pump_cin63 - pump_cin0)*code/63}
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* cold pump as in regstart: the 90 uA start-up draw at code 63 as a resistor, whose series
* capacitor there is a short at loop frequencies
.param pump_start_draw=90u
.param rcold={vreg_code63/pump_start_draw}

* supply, enable and code
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbleed bleed 0 0
vc0 c0 0 {vdd*bit0}
vc1 c1 0 {vdd*bit1}
vc2 c2 0 {vdd*bit2}
vc3 c3 0 {vdd*bit3}
vc4 c4 0 {vdd*bit4}
vc5 c5 0 {vdd*bit5}

* reference
vref vrefs 0 0.3
rref vrefs vref 10k

* blocks
xbias vdd 0 en ibias mica_bias
xreg vdd 0 en bleed vref fb ibias vreg mica_regulator
xdiv vdd 0 vregd c0 c1 c2 c3 c4 c5 fb mica_divider

* loop break
* vreg is held by the decoupling and the string top is 2 mohm, so a voltage injection alone reads
* the loop gain; at fb the gate capacitance of the enlarged pair is comparable to the tap
* resistance above 1 mhz and read back a false second crossing
vinj vregd vreg dc 0 ac 1

* pump input measured by the pump bench, and the routing estimates of mica_core
rpump vreg 0 {rpump}
cpump vreg 0 {cpump}
rcold vreg 0 1e15
cvreg vreg 0 0.3p
cfb fb 0 20f

* bleed gate held at points of its fade, connected only in the fade states
vbg bg_source 0 0
rbg bg_source xreg.bg 1e15
.csparam vddc={vdd} rcold={rcold}

.options method=gear reltol=1e-4
.control
let rpump_kohm=@rpump[resistance]/1e3
let rcold_kohm=rcold/1e3
echo "pump_rin_kohm = $&rpump_kohm"
echo "pump_cold_kohm = $&rcold_kohm"

* an operating point that fails its iterations and its gmin and source steps is taken from a
* transient long enough to settle the loop; each fade point is checked against the settled vreg
optran 1 1 1 1u 300u 0

* vectors made before the first analysis stay reachable after it
let grid_points=floor((vddc - 0.2)/0.15) + 1
let states=6 + grid_points
let index=1
let bg_level=0
let bg_mv=0
let boost_edge=-1
let short_edge=-1
let bg_boost=-1
let bg_short=-1
let edge_node_level=0
let fade_state=0
let analyse=1
let ac_from=1
let vreg_ref=0
let vreg_shift=0
let pm_least=1e3
let gm_least=1e3
let pm_fade=1e3
let bg_worst=-1

* where the boost and the short end in the fade, from a sweep of bg in 5 mV steps
alter vbleed dc=0
alter rbg r=1
dc vbg $&vddc 0.2 -5m
let half=vddc/2
meas dc bg_boost when v(xreg.boostb)=half rise=1
meas dc bg_short when v(xreg.shortedb)=half rise=1
let boost_edge=bg_boost
let short_edge=bg_short
alter rbg r=1e15

* bleed low and high, each with the settled and the cold pump; then bleed low with the settled
* pump and bg held every 150 mV of its fade from vdd, and 5 mV above the ends of the boost and the
* short
while index le states
  let analyse=1
  let fade_state=0
  if index eq 1
    set state=low_settled
    alter vbleed dc=0
    alter rcold r=1e15
  end
  if index eq 2
    set state=low_cold
    alter rcold r=$&rcold
  end
  if index eq 3
    set state=high_settled
    alter vbleed dc=$&vddc
    alter rcold r=1e15
  end
  if index eq 4
    set state=high_cold
    alter rcold r=$&rcold
  end
  if index gt 4
    let fade_state=1
    alter vbleed dc=0
    alter rcold r=1e15
    alter rbg r=1
  end
  if index gt 4 and index le 4 + grid_points
    let bg_level=vddc - (index - 5)*0.15
    let bg_mv=floor(1e3*bg_level + 0.5)
    set state=fade{$&bg_mv}
  end
  if index gt 4 + grid_points
    if index eq 5 + grid_points
      set edge=boost
      set edge_node=boostb
      let bg_level=boost_edge + 5m
    else
      set edge=short
      set edge_node=shortedb
      let bg_level=short_edge + 5m
    end
    set state={$edge}_edge
    if bg_level lt 0.1
      echo "loop note: the $edge does not end within the fade"
      let analyse=0
    else
      echo "bg_{$state}_v = $&bg_level"
    end
  end

  if analyse eq 1
    if fade_state eq 1
      alter vbg dc=$&bg_level
      let ac_from=100
    end
    op
    echo "vreg_{$state}_v = $&v(vreg)"
    if index eq 1
      let vreg_ref=v(vreg)
    end
    if fade_state eq 1
      echo "boostb_{$state}_v = $&v(xreg.boostb)"
      echo "shortedb_{$state}_v = $&v(xreg.shortedb)"
      let vreg_shift=abs(v(vreg)/vreg_ref - 1)
      if vreg_shift gt 3e-3
        echo "loop error: vreg in state $state is off the settled vreg, a false operating point"
        quit 1
      end
      if index gt 4 + grid_points
        let edge_node_level=v(xreg.$edge_node)
        if edge_node_level gt vddc/2
          echo "loop error: the state $state is past the end of the $edge"
          quit 1
        end
      end
    end
    ac dec 40 $&ac_from 100meg
    let tloop=-v(vreg)/v(vregd)
    let tdb=db(tloop)
    let tph=180/pi*cph(tloop)

    * a measure that fails keeps its old value, so each starts from a mark
    let a0=-1e3
    let ugf=-1
    let ugf_last=-1
    let phase_first=1e3
    let phase_last=1e3
    let gain_at_180=1e3
    meas ac a0 find tdb at=$&ac_from
    meas ac ugf when tdb=0 fall=1
    meas ac ugf_last when tdb=0 fall=last
    meas ac phase_first find tph when tdb=0 fall=1
    meas ac phase_last find tph when tdb=0 fall=last
    meas ac gain_at_180 find tdb when tph=-180 fall=1
    if a0 lt 0 or ugf lt 0 or ugf_last lt 0 or phase_first gt 360 or phase_last gt 360
      echo "loop error: no unity-gain crossing in state $state"
      quit 1
    end
    let pm=phase_first+180
    if phase_last+180 lt pm
      let pm=phase_last+180
    end
    let ugf_khz=ugf_last/1e3
    if fade_state eq 0
      echo "dc_loop_gain_{$state}_db = $&a0"
    end
    echo "ugf_{$state}_khz = $&ugf_khz"
    echo "phase_margin_{$state}_deg = $&pm"
    if gain_at_180 lt 360
      let gmdb=-gain_at_180
      echo "gain_margin_{$state}_db = $&gmdb"
      if gmdb lt gm_least
        let gm_least=gmdb
      end
    end
    if pm lt pm_least
      let pm_least=pm
    end
    if fade_state eq 1 and pm lt pm_fade
      let pm_fade=pm
      let bg_worst=bg_level
    end
  end
  let index=index + 1
end

echo "phase_margin_fade_deg = $&pm_fade"
echo "bg_at_least_fade_margin_v = $&bg_worst"
echo "phase_margin_deg = $&pm_least"
if gm_least lt 1e3
  echo "gain_margin_db = $&gm_least"
end
rusage totalcputime
.endc
.end
