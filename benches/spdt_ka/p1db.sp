p1db: spdt_ka input P1dB at 30 GHz, antenna arm on
* ----------------------------------------------------------------------------
* p1db.sp   transient power sweep at 30 GHz
* ----------------------------------------------------------------------------
* A 50 Ohm source drives rfin and ant is loaded by 50 Ohm. Each point is
* a transient of 24 carrier periods from the operating point, written to
* p1db_N.dat, and its carrier is taken over the last 8. The first point,
* at -10 dBm, gives the small-signal gain, and the sweep then starts 4 dB
* under the specification's 8 dBm. The power steps 2 dB until the gain has
* dropped 0.5 dB. Each later step goes to the 1 dB point extrapolated
* from the last two points, rounded to 0.5 dB and between 0.5 and 4 dB,
* until a point is compressed by more than 1.02 dB. The sweep walks back
* 0.5 dB at a time until it has a point under 0.98 dB with every 0.5 dB
* step up to the first point past 1.02 dB run, and it never goes past
* 24 dBm. The guard band keeps the points around 1 dB 0.5 dB apart for
* abirs.post.p1db, whose fit of the carrier on the same time points (DC
* and five harmonics, source power measured) can differ slightly from
* this one.

* controls
Vctl   ctrl   0 {vdd}
Vctlb  ctrl_b 0 0
Vdd    vdd    0 {vdd}

* source and load
Vsrc   src    0 dc 0 sin(0 0.2 30e9)
Rsrc   src    rfin 50
Rant   ant    0    50

Xdut rfin ant ctrl ctrl_b vdd 0 spdt_ka

* window: carrier periods a point, time steps a period
.param periods = 24  steps = 32
.csparam periods = {periods}
.csparam steps = {steps}

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(src) v(ant)

* sweep settings
let freq      = 30e9
let tstep     = 1/(steps*freq)
let tstop     = periods/freq
let start     = (periods - 8)/freq
let pav_small = -10
let pav_start = 4
let pav_top   = 24
let guard     = 0.02
let most      = 20

* Sweep state, defined before the first analysis: a vector first set
* inside the loop belongs to that run's plot and is gone after the next.
* below: highest power under 1 dB - guard of compression; above: lowest
* power over 1 dB + guard; band: lowest power over 1 dB - guard.
let pav   = pav_small
let count = 0
let above = 99
let band  = 99
let below = -99
let done  = 0
let small = 0
let gain  = 0
let drop  = 0
let before_pav  = pav_small
let before_drop = 0
let slope = 0
let jump  = 0

while done = 0
  let amp = sqrt(8*50*1e-3*10^(pav/10))
  alter @vsrc[sin] = [ 0 $&amp $&freq ]
  tran $&tstep $&tstop 0 $&tstep
  set pointfile = p1db_{$&count}.dat
  wrdata $pointfile v(src) v(ant)

  * carrier over the last 8 periods, least squares on ngspice's points
  let inwin = floor(mean(time ge start)*length(time) + 0.5)
  let first = length(time) - inwin
  let last  = length(time) - 2
  let tw    = time[first, last]
  let yw    = v(ant)[first, last]
  let cw    = cos(2*pi*freq*tw)
  let sw    = sin(2*pi*freq*tw)
  let scc   = mean(cw*cw)
  let sss   = mean(sw*sw)
  let scs   = mean(cw*sw)
  let syc   = mean(yw*cw)
  let sys   = mean(yw*sw)
  let det   = scc*sss - scs^2
  let ca    = (syc*sss - sys*scs)/det
  let sa    = (sys*scc - syc*scs)/det
  let gain  = 10*log10(((ca^2 + sa^2)/100)/(1e-3*10^(pav/10)))

  if count = 0
    let small = gain
    let pav   = pav_start
  else
    let drop = small - gain
    if drop > 1 - guard
      if pav < band
        let band = pav
      end
    end
    if drop > 1 + guard
      if pav < above
        let above = pav
      end
    end
    if drop <= 1 - guard
      if pav > below
        let below = pav
      end
    end

    * next power
    if above = 99
      if pav >= pav_top
        let done = 1
      end
      if drop > 1 - guard
        let jump = 0.5
      else
        if drop < 0.5
          let jump = 2
        else
          let slope = (drop - before_drop)/(pav - before_pav)
          let jump  = 0.5
          if slope > 0
            let jump = 0.5*floor((1 - drop)/slope/0.5 + 0.5)
          end
          if jump < 0.5
            let jump = 0.5
          end
          if jump > 4
            let jump = 4
          end
        end
      end
      let before_pav  = pav
      let before_drop = drop
      let pav = pav + jump
      if pav > pav_top
        let pav = pav_top
      end
    else
      if below = -99
        let pav = band - 2
        if pav <= pav_small
          let done = 1
        end
      else
        if band - below > 0.51
          let pav = band - 0.5
        else
          let done = 1
        end
      end
    end
  end

  let count = count + 1
  if count >= most
    let done = 1
  end
end
.endc
.end
