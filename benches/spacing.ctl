* Search for a cycle at which the buffered line delay crosses one period
* Included in the .control section of the spacing and supply decks after they set period, vsup,
* startband, startvc, startslope, creep, settle0, settle_band, needslow, maxrate, settlerate,
* minwait, maxwait, tailwait, tailgain, tolerance, minreads, maxreads, tstep, tstop and tmax. A
* negative startvc starts from the band rule at code 26, and tailwait 0 turns the tail rule off.
*
* Each read follows the edge launched at one ref_buf rising edge through phase0 .. phase15, each
* phase's first rising edge after the one before, and the delay runs from ref_buf to phase15.
* The first read from a corner's start point lies within creep of its settled delay, so a start
* that misses one period moves at once. The line bias then takes 5 to 10 ns to follow, so later
* moves wait until the delay has nearly stopped (settlerate per cycle after minwait reads, or
* maxwait reads), or until the tail of the last move shows that the delay will settle outside
* the tolerance. After a move the delay stands still for a cycle or two and then closes on its
* settled value by about 0.6 a cycle, so from tailwait reads after a move (two fewer after a move
* within twice the tolerance) the settled delay is taken as the last read plus tailgain times its
* change. The search ends at a cycle that moves by maxrate or less and either crosses one
* period or lies within tolerance of it (any cycle within tolerance when needslow is 0), no earlier
* than minreads reads, since the spacings take about 10 ns to settle after the start, and no
* earlier than minwait reads after a move of more than twice the tolerance.

let vhalf = vsup / 2
let vcode50 = 50 / 64 * vsup
let band = 0
let vcnow = 26 / 64 * vsup
let stage = 0
if startvc > 0
  let band = startband
  let vcnow = startvc
  let stage = 1
end
let reads = 0
let since = settle0
let status = 0
let adjacent = 0
let delay1 = 0
let delay2 = 0
let delay3 = 0
let vcbase = 0
let delaybase = 0
let slope = startslope
let slope0 = startslope
let slopeknown = 0
let moves = 0
let stepsize = 0
let tw = settle0 * period
let tend = tw + 3.2 * period
if stage = 1
  let tend = tw + 2.2 * period
end
echo "period $&period" > search.log

let level0 = vsup * (1 - (band - 2 * floor(band / 2)))
let level1 = vsup * (1 - (floor(band / 2) - 2 * floor(band / 4)))
let level2 = vsup * (1 - floor(band / 4))
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vpre dc = $&vcnow
stop when time > $&tend
tran $&tstep $&tstop 0 $&tmax

while status = 0

  * one read: the edge launched at the first ref_buf rise after tw, followed through the phases
  let tlaunch = 0
  meas tran tlaunch when v(xdut.ref_buf)=$&vhalf rise=1 td=$&tw > meas.log
  if tlaunch <= tw
    echo "fail no ref_buf edge after $&tw" >> search.log
    let status = 2
    break
  end
  let tcur = tlaunch
  foreach node phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
    if status = 0
      let tnext = 0
      meas tran tnext when v($node)=$&vhalf rise=1 td=$&tcur > meas.log
      if tnext <= tcur
        echo "fail no $node edge after $&tcur" >> search.log
        let status = 2
      end
      let tcur = tnext
    end
  end
  if status > 0
    break
  end
  let delay = tcur - tlaunch
  let reads = reads + 1
  echo "read $&reads $&band $&vcnow $&tlaunch $&delay" >> search.log
  let delay1 = delay2
  let delay2 = delay3
  let delay3 = delay
  let gap = 0
  if slope = 0
    let slope = -2 * delay
  end
  if slope0 = 0
    let slope0 = slope
  end
  let margin = 1.1

  * band rule: the lowest band that reads past one period at code 26
  if stage = 0
    if delay < period
      let band = band + 1
      if band > 7
        echo "fail band 7 is short of one period at code 26" >> search.log
        let status = 2
        break
      end
      let level0 = vsup * (1 - (band - 2 * floor(band / 2)))
      let level1 = vsup * (1 - (floor(band / 2) - 2 * floor(band / 4)))
      let level2 = vsup * (1 - floor(band / 4))
      alter vb0 dc = $&level0
      alter vb1 dc = $&level1
      alter vb2 dc = $&level2
      let gap = settle_band
      let margin = 1.6
      let adjacent = 0
    else
      let stage = 1
      let vcbase = vcnow
      let delaybase = delay
      let vcnow = vcnow + (period - delay) / slope
      let stepsize = period - delay
      let since = 0
      let moves = 1
    end
  else
    let since = since + 1

    * done at a slow cycle that crosses one period or lies within tolerance of it
    let slow = 0
    let still = 0
    let near = 0
    let expected = delay3
    if moves = 0
      if reads = 1
        let expected = delay3 + creep
      end
    end
    if abs(expected - period) <= tolerance
      let near = 1
    end
    if needslow = 0
      let status = near
    end
    if adjacent = 1
      let change = delay3 - delay2
      if abs(change) <= maxrate
        let slow = 1
        if (delay2 - period) * (delay3 - period) <= 0
          let status = 1
        end
        if near = 1
          let status = 1
        end
      end
      if abs(change) <= settlerate
        let still = 1
      end
    end
    if reads < minreads
      let status = 0
    end
    * A small move (within twice the tolerance) may end the search two reads after it.
    if moves > 0
      if since < 2
        let status = 0
      end
      if since < minwait
        if abs(stepsize) > 2 * tolerance
          let status = 0
        end
      end
    end
    if status = 1
      echo "done $&band $&vcnow $&tlaunch $&delay" >> search.log
      break
    end

    * a new vc, with the slope of the last move once there is one
    * The delay answers a move a cycle late, so a still cycle right after one means nothing.
    if since < minwait
      let still = 0
    end
    if since >= maxwait
      let still = 1
    end
    if near = 1
      let still = 0
    end
    let predicted = delay3
    if adjacent = 1
      let predicted = delay3 + tailgain * (delay3 - delay2)
    end
    let tailfrom = tailwait
    if abs(stepsize) <= 2 * tolerance
      let tailfrom = tailwait - 2
    end
    if tailwait * moves > 0
      if adjacent = 1
        if since >= tailfrom
          if abs(predicted - period) > tolerance
            let still = 1
          end
        end
      end
    end
    * The first move takes the start's slope at one period, steeper with the square of the delay
    * as the line slows, because a mismatch sample's curve sits above or below the corner's.
    let first = 0
    if moves = 0
      if reads = 1
        let first = 1 - near
      end
    end
    if first = 1
      let vcbase = vcnow
      let delaybase = expected
      let vcnow = vcnow + (period - expected) / (slope0 * expected * expected / (period * period))
      let stepsize = period - expected
      let since = 0
      let moves = 1
      let still = 0
    end
    * A move's slope is measured only from a read, so never from the first move, whose base is
    * a guess of the creep. Until one is measured, the start's slope is scaled as above.
    if still = 1
      if tailwait = 0
        let predicted = delay
      end
      let moved = vcnow - vcbase
      if moves > 1
        if abs(moved) > 2e-3
          let measured = (predicted - delaybase) / moved
          if measured < 0.4 * slope0
            if measured > 2.5 * slope0
              let slope = measured
              let slopeknown = 1
            end
          end
        end
      end
      let useslope = slope
      if slopeknown = 0
        let useslope = slope0 * predicted * predicted / (period * period)
      end
      let vcbase = vcnow
      let delaybase = predicted
      let vcnow = vcnow + (period - predicted) / useslope
      let stepsize = period - predicted
      let since = 0
      let moves = moves + 1
    end
  end

  * limits of the search
  if vcnow > vcode50
    echo "fail one period needs more than code 50 on band $&band" >> search.log
    let status = 2
    break
  end
  if vcnow < 0.2
    echo "fail one period needs less than 0.2 V on band $&band" >> search.log
    let status = 2
    break
  end
  if reads >= maxreads
    echo "fail no crossing in $&maxreads reads" >> search.log
    let status = 2
    break
  end

  * next read, one cycle on unless the band changed
  alter vpre dc = $&vcnow
  let tw = tlaunch + (gap + 0.5) * period
  let tend = tw + 0.5 * period + margin * delay + 0.1 * period
  let adjacent = 0
  if gap = 0
    let adjacent = 1
  end
  if tend > tstop
    echo "fail run too short for the search" >> search.log
    let status = 2
    break
  end
  delete all
  stop when time > $&tend
  resume
end
