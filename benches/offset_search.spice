* ==============================================================================
* offset_search.spice    bisection for the sense threshold
* ==============================================================================
* The including deck defines the parameter prev (state held in the output
* latch before the decision), a voltage source vvdiff whose level sets the
* test split, the nodes bl, blb, sae, dout and vdd, and a .tran that ends
* where dout is read. The level is set by alter, which needs no reset: only
* the change of prev reloads the circuit. The threshold is the split bl - blb
* read where sae last starts to rise (10 % of vdd), halfway between the two
* decisions that bracket it.

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------
* The search opens in a window about zero, and the second state in a narrow
* window about the first threshold, since the two differ by the hysteresis
* alone. The bisection takes the midpoints only. A window end is simulated
* only while no decision has shown its side of the bracket, that is when the
* threshold lies within one resolution of it or beyond, and an end that then
* decides the wrong way moves out to the range.
let range      = 0.05
let window     = 0.0128
let narrow     = 0.0016
let resolution = 0.0002
let spread     = 0.005
let sae_start  = 0.1
let found      = vector(2)
let level_at   = vector(2)
let state      = 0
let failed     = 0

* ------------------------------------------------------------------------------
* Search, output latch first at 0 then at 1
* ------------------------------------------------------------------------------
while state < 2
  alterparam prev = $&state
  reset
  if state = 0
    let lo = 0 - window
    let hi = window
  else
    let lo = level_at[0] - narrow
    let hi = level_at[0] + narrow
  end
  let split_lo = 0
  let split_hi = 0
  * an end is shown once a decision at it went its own way
  let upper = 0
  let lower = 0
  let runs  = 0

  while runs < 40

    * midpoint, then the ends that no decision has shown
    let atend = 0
    if hi - lo > resolution + 1e-9
      let vtest = (lo + hi) / 2
    else
      if upper = 0
        let vtest = hi
        let atend = 1
      else
        if lower = 0
          let vtest = lo
          let atend = 1
        else
          break
        end
      end
    end

    * one decision
    * A level of -1 stays when dout was not simulated, and a split of 99
    * when sae did not rise.
    let level = -1
    alter vvdiff dc = $&vtest
    run
    let level = v(dout)[length(time) - 1] / v(vdd)[length(time) - 1]

    * split where sae last starts to rise, found from the end of the run
    let split = 99
    let threshold = sae_start * v(vdd)[length(time) - 1]
    let k = length(time) - 1
    while k > 0 and v(sae)[k] < threshold
      let k = k - 1
    end
    while k > 0 and v(sae)[k] >= threshold
      let k = k - 1
    end
    if k > 0 and k < length(time) - 1
      let share = (threshold - v(sae)[k]) / (v(sae)[k + 1] - v(sae)[k])
      let below = v(bl)[k] - v(blb)[k]
      let above = v(bl)[k + 1] - v(blb)[k + 1]
      let split = below + share * (above - below)
    end
    set level = "$&level"
    set split = "$&split"
    destroy all
    let level = $level
    let split = $split
    let runs = runs + 1
    if level < -0.05 or level > 1.05
      echo offset search: dout missing or outside the rails at vdiff = $&vtest
      let failed = 1
      break
    end
    if split > 98
      echo offset search: no rise of sae to read the split at vdiff = $&vtest
      let failed = 1
      break
    end

    * A level between the rails inside the search only means the threshold
    * lies within microvolts of vtest, so either side is right. At a window
    * end it means the comparator does not work, so the search stops.
    if atend = 1 and level > 0.1 and level < 0.9
      echo offset search: no clean decision at vdiff = $&vtest, dout at $&level of vdd
      let failed = 1
      break
    end

    * A midpoint narrows the bracket and shows the side it decided. An end
    * that decides the wrong way becomes the other side of the bracket and
    * the end moves out to the range. At the range the bench fails instead
    * of clipping.
    if atend = 0
      if level > 0.5
        let hi       = vtest
        let split_hi = split
        let upper    = 1
      else
        let lo       = vtest
        let split_lo = split
        let lower    = 1
      end
    else
      if upper = 0
        if level > 0.5
          let split_hi = split
          let upper    = 1
        else
          if hi > range - 1e-9
            echo offset search: threshold above +$&range V
            let failed = 1
            break
          end
          let lo       = hi
          let split_lo = split
          let lower    = 1
          let hi       = range
        end
      else
        if level < 0.5
          let split_lo = split
          let lower    = 1
        else
          if lo < 1e-9 - range
            echo offset search: threshold below -$&range V
            let failed = 1
            break
          end
          let hi       = lo
          let split_hi = split
          let upper    = 1
          let lo       = 0 - range
        end
      end
    end
  end
  if failed
    break
  end
  if runs > 39
    echo offset search: no threshold within $&runs decisions
    let failed = 1
    break
  end

  * The two splits that bracket the threshold lie about a resolution apart.
  * A wider spread, or a split that does not rise with the level, means the
  * level does not set the split.
  let gap = split_hi - split_lo
  echo offset search: prev $&state brackets $&split_lo $&split_hi V
  if gap < resolution / 4 or gap > spread
    echo offset search: the bracketing splits $&split_lo and $&split_hi V do not follow the level
    let failed = 1
    break
  end

  * rounded to 1 uV, so that a threshold at zero prints as 0
  let found[state] = 1e-6 * floor((split_lo + split_hi) / 2e-6 + 0.5)
  let level_at[state] = (lo + hi) / 2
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
