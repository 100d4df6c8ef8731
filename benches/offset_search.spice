* ==============================================================================
* offset_search.spice    bisection for the sense threshold
* ==============================================================================
* The including deck defines the parameters vdiff (bl minus blb, volts) and
* prev (state held in the output latch before the decision), the nodes dout
* and vdd, and a .tran that ends where dout is read.

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------
let range  = 0.05
let steps  = 12
let found  = vector(2)
let state  = 0
let failed = 0

* ------------------------------------------------------------------------------
* Search, output latch first at 0 then at 1
* ------------------------------------------------------------------------------
while state < 2
  alterparam prev = $&state
  let lo   = 0 - range
  let hi   = range
  let step = 0
  while step < steps + 2

    * both ends first, then halve
    if step = 0
      let vtest = hi
    else
      if step = 1
        let vtest = lo
      else
        let vtest = (lo + hi) / 2
      end
    end

    * one decision
    * A level of -1 stays when dout was not simulated.
    let level = -1
    alterparam vdiff = $&vtest
    reset
    run
    let level = v(dout)[length(time) - 1] / v(vdd)[length(time) - 1]
    set level = "$&level"
    destroy all
    let level = $level
    if level < -0.05 or level > 1.05
      echo offset search: dout missing or outside the rails at vdiff = $&vtest
      let failed = 1
      break
    end

    * A level between the rails inside the search only means the threshold
    * lies within microvolts of vtest, so either side is right. At the ends of
    * the range it means the comparator does not work, so the search stops.
    if step < 2 and level > 0.1 and level < 0.9
      echo offset search: no clean decision at vdiff = $&vtest, dout at $&level of vdd
      let failed = 1
      break
    end

    * Either end deciding the wrong way puts the threshold outside the range,
    * so the bench fails instead of clipping.
    if step = 0 and level < 0.5
      echo offset search: threshold above +$&range V
      let failed = 1
      break
    end
    if step = 1 and level > 0.5
      echo offset search: threshold below -$&range V
      let failed = 1
      break
    end
    if step > 1
      if level > 0.5
        let hi = vtest
      else
        let lo = vtest
      end
    end
    let step = step + 1
  end
  if failed
    break
  end
  let found[state] = (lo + hi) / 2
  let state = state + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failed
  quit 1
end
let offset_prev0_mv = 1000 * found[0]
let offset_prev1_mv = 1000 * found[1]
let offset_mv       = (offset_prev0_mv + offset_prev1_mv) / 2
echo offset_prev0_mv = $&offset_prev0_mv
echo offset_prev1_mv = $&offset_prev1_mv
echo offset_mv = $&offset_mv
quit 0
.endc
