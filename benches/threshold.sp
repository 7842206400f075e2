* threshold: calibration trip level against the tx tone, by successive approximation

.include ../ip/bias.spice
.include ../ip/env_det.spice
.include ../ip/comparator.spice
.include ../ip/cal_sense.spice

* The search sets both parameters. The lowest tone that calibration is meant to take is
* -3 dBm (a PA that comes out 3 dB low), so the trip is searched at 0 dBm and at -3 dBm.
.param tone_dbm = 0
.param trial_db = 0
* open-circuit amplitudes behind 50 ohm, 0.632 V for 0 dBm
.param tone_amp = {2*sqrt(0.1*10**(tone_dbm/10))}
.param leak_amp = {tone_amp*10**(-trial_db/20)}

vdd vdd 0 {vdd}
vss vss 0 0

* PA tone at tx, loaded by the switch
vtone tone 0 sin(0 {tone_amp} 2.45g)
rtone tone tx 50
rswitch tx 0 50

* leakage at rx from the switch, loaded by the LNA
vleak leak 0 sin(0 {leak_amp} 2.45g 0 0 90)
rleak leak rx 50
rlna rx 0 50

* logic inputs through the driving cell's output resistance
* The run starts in auto-zero with cmp_clk high. The calibration holds it high for 100 ns,
* but the operating point already is the auto-zero state, so 30 ns is kept here to let the
* tone settle. cmp_clk then stays low for 200 ns and fires at 230 ns, as in a calibration.
vclk clk_src 0 pulse({vdd} 0 30n 150p 150p 200n 1u)
rclk clk_src cmp_clk 1k
ven en_src 0 {vdd}
ren en_src bias_en 1k
* next stage of cmp_out, a flip-flop input
cout cmp_out 0 5f

vchk tone_chk 0 0
vlive az_live 0 0
xcal rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss cal_sense

.control
set num_threads=1
save v(cmp_out) v(vdd) v(xcal.sense)

* Search state lives in shell variables, because every tran opens a new plot.
* nominal trip, tx tone over rx leakage
let nominal_db = 22
* searched from nominal - 4 to nominal + 4 dB in 7 halvings (0.06 dB)
let span_db = 4
let steps = 7
let worst_db = 0
set valid = 1

foreach tone 0 -3
  alterparam tone_dbm = $tone
  let bound = nominal_db - span_db
  set low = "$&bound"
  let bound = nominal_db + span_db
  set high = "$&bound"
  let step = 0
  while step < steps
    let trial = ($low + $high)/2
    set trial = "$&trial"
    alterparam trial_db = $trial
    reset
    tran 25p 236n

    * decision, checked: the run must reach its last point and cmp_out a logic level
    let last = length(time) - 1
    let finish = time[last]
    let level = v(cmp_out)[last]/v(vdd)[last]
    set finish = "$&finish"
    set level = "$&level"

    * detector swing, end of auto-zero against the decision, on a 25 ps grid
    linearize v(xcal.sense)
    let sense_az = mean(v(xcal.sense)[800,1160])
    let sense_on = mean(v(xcal.sense)[8800,9160])
    let swing_mv = 1000*(sense_on - sense_az)
    set swing = "$&swing_mv"

    destroy all
    setplot const
    if $finish < 235.9e-9
      set valid = 0
      echo "error: transient stopped short at rejection $trial dB"
    end
    let level = $level
    if level > 0.2
      if level < 0.8
        set valid = 0
        echo "error: cmp_out not at a logic level at rejection $trial dB"
      end
    end
    * cmp_out high means the leakage is above the trip, so the trip lies at a larger rejection
    if level > 0.5
      set low = "$trial"
      echo "tone $tone dBm, rejection $trial dB: leakage above the trip"
    else
      set high = "$trial"
      echo "tone $tone dBm, rejection $trial dB: leakage below the trip"
    end
    let step = step + 1
  end

  let low_db = $low
  let high_db = $high
  if low_db < nominal_db - span_db + 0.1
    echo "warning: trip at or below the bottom of the search span"
  end
  if high_db > nominal_db + span_db - 0.1
    echo "warning: trip at or above the top of the search span"
  end
  let error = (low_db + high_db)/2 - nominal_db
  echo "tone $tone dBm: trip error $&error dB, sense detector swing near the trip $swing mV"
  if abs(error) > abs(worst_db)
    let worst_db = error
  end
end

if $valid eq 1
  echo "error_db = $&worst_db"
end
.endc

.end
