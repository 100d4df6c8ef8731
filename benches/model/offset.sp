Sense threshold of one extracted column by bisection and staircases
* ==============================================================================
* offset.sp    input split at which dout flips, one mismatch draw
* ==============================================================================

* ngspice keeps the first seed option that it reads, so the sample's own seed
* comes ahead of the header's.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=@MISMATCH@
.include @NETLIST@
.include @WIRES@

Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vpre  pre_b 0 {vdd}
Vwr   wr_en 0 0
Vdin  din   0 0

* ------------------------------------------------------------------------------
* Bitlines through 1 kOhm, set between decisions by alter
* ------------------------------------------------------------------------------
Vbl   blsrc  0 {vdd}
Vblb  blbsrc 0 {vdd}
Rbl   blsrc  bl  1k
Rblb  blbsrc blb 1k

* ------------------------------------------------------------------------------
* Sense enable through a kit buffer, every @PERIOD@ s
* ------------------------------------------------------------------------------
Vsae  saein 0 pulse(0 {vdd} @FIRST@ 100p 100p @WIDTH@ @PERIOD@)
Xsaeb saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xsaew sae 0 wire_span

* The flat source only places time points where the bitlines are set.
Vmark mark 0 pwl(@MARKS@)

* ------------------------------------------------------------------------------
* Column and output load
* ------------------------------------------------------------------------------
Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column
Xdbuf dout 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
Xdw   dout 0 wire_output

@STATE@

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------
* Decision k has sae rising at t_first + k t_period. The bitlines return to
* vdd t_restore after that, and dout is read t_read after it, when the next
* split is applied. dout is read late because at ss_cold it moves about 1.9 ns
* after sae starts to rise.
* A bisection over the range finds the threshold to within the hysteresis,
* because the output latch keeps the previous decision. A rising staircase
* from below it then gives the threshold with the latch at 0, and a falling
* one from the flip gives it with the latch at 1.
let vdd_v      = @VDD@
let vcm_v      = @VCM@
let range      = @RANGE@
let bisections = @BISECTIONS@
let step       = @STEP@
let below      = @BELOW@
let decisions  = @DECISIONS@
let t_first    = @FIRST@
let t_period   = @PERIOD@
let t_restore  = @RESTORE@
let t_read     = @READ@
let lo         = 0 - range
let hi         = range
let vtest      = 0
let phase      = 1
let count      = 0
let fresh      = 1
let tries      = 0
let rising     = 0
let falling    = 0
let failed     = 0
let k          = 0

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
let tstop = t_first + t_read - t_period - 1e-15
stop when time > $&tstop
tran 5p @TEND@ 0 50p
while k < decisions

  * one decision at vtest
  let vb  = vcm_v + vtest / 2
  let vbb = vcm_v - vtest / 2
  alter vbl dc = $&vb
  alter vblb dc = $&vbb
  delete all
  let tstop = t_first + k * t_period + t_restore - 1e-15
  stop when time > $&tstop
  resume
  alter vbl dc = $&vdd_v
  alter vblb dc = $&vdd_v
  delete all
  let tstop = t_first + k * t_period + t_read - 1e-15
  stop when time > $&tstop
  resume
  let level = v(dout)[length(time) - 1] / vdd_v
  echo decision $&k phase $&phase split $&vtest level $&level
  if level < -0.05 or level > 1.05
    echo offset: dout outside the rails
    let failed = 1
    break
  end

  * bisection
  if phase = 1
    if level > 0.5
      let hi = vtest
    else
      let lo = vtest
    end
    let count = count + 1
    let vtest = (lo + hi) / 2
    if count >= bisections
      let phase = 2
      let vtest = vtest - below
    end
  else

    * rising staircase, which must start from a 0
    if phase = 2
      if level > 0.5
        if fresh = 1
          let tries = tries + 1
          if tries > 3
            echo offset: the rising staircase starts above the threshold
            let failed = 1
            break
          end
          let vtest = vtest - below
        else
          let rising = vtest - step / 2
          let phase = 3
          let vtest = vtest - step
        end
      else
        let fresh = 0
        let vtest = vtest + step
      end
    else

      * falling staircase from the flip
      if level < 0.5
        let falling = vtest + step / 2
        let phase = 4
        break
      end
      let vtest = vtest - step
    end
  end
  let k = k + 1
end
delete all

if failed
  quit 1
end
if phase < 4
  echo offset: no threshold within $&decisions decisions
  quit 1
end
let threshold = (rising + falling) / 2
echo offset_prev0 = $&rising
echo offset_prev1 = $&falling
echo offset_result = $&threshold
quit 0
.endc

.end
