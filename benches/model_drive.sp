jamtank model drive: core with its tail, and the varactor, under a differential sine at the tank frequency

.include benches/jamtank_iref_sink.sp
.include benches/jamtank_prescaler.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_en 0 {vdd}
vsettle settle 0 0
vcore core_en 0 {vdd}
vtune vtune 0 0.6
xsink vdd 0 iref jamtank_iref_sink

* the buffer takes its own drive, so that ibuf and the tap string see their real loads
xtail vdd 0 iref bias_en settle core_en tail ibuf ivar jamtank_tail
xcore vdd tail corep coren jamtank_core
xvar vdd 0 ivar settle vtune varp varn jamtank_varactor
xbuf vdd 0 ibuf bufp bufn lop lon jamtank_buffer
xload vdd 0 lop lon load_tail jamtank_prescaler

vcorep corep 0 dc 0 sin(0 0.5 2.45g)
vcoren coren 0 dc 0 sin(0 -0.5 2.45g)
vvarp varp 0 dc 0 sin(0 0.5 2.45g)
vvarn varn 0 dc 0 sin(0 -0.5 2.45g)
vbufp bufp 0 dc 0 sin(0 0.5 2.45g)
vbufn bufn 0 dc 0 sin(0 -0.5 2.45g)

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
let tail_current = i(vcorep) + i(vcoren)
echo "tail_current_a = $&tail_current"
destroy $curplot
let frequency = 2.45e9
let periods = 16
let stop = periods / frequency
set stop = "$&stop"

* differential peak-to-peak amplitudes
let amplitudes = vector(5) * 0.4 + 1.2
let tunes = vector(11) * 0.1 + 0.1

* core off at a small swing, for the part the passive tank already holds
alter vcore dc = 0
let wave = vector(3)
let wave[1] = 0.05
let wave[2] = frequency
let inverse = wave
let inverse[1] = -wave[1]
alter @vcorep[sin] = wave
alter @vvarp[sin] = wave
alter @vbufp[sin] = wave
alter @vcoren[sin] = inverse
alter @vvarn[sin] = inverse
alter @vbufn[sin] = inverse
tran 4p $stop 0 4p
wrdata drive_off v(corep) i(vcorep) v(varp) i(vvarp)
destroy $curplot
alter vcore dc = $supply

* small swing at each tune voltage, for the varactor's small-signal tuning
let t = 0
while t < length(tunes)
  let tune = tunes[t]
  alter vtune dc = $&tune
  tran 4p $stop 0 4p
  wrdata drive_small_$&t v(corep) i(vcorep) v(varp) i(vvarp)
  destroy $curplot
  let t = t + 1
end

let a = 0
while a < length(amplitudes)
  let peak = amplitudes[a] / 4
  let wave[1] = peak
  let inverse[1] = -peak
  alter @vcorep[sin] = wave
  alter @vvarp[sin] = wave
  alter @vbufp[sin] = wave
  alter @vcoren[sin] = inverse
  alter @vvarn[sin] = inverse
  alter @vbufn[sin] = inverse
  let t = 0
  while t < length(tunes)
    let tune = tunes[t]
    alter vtune dc = $&tune
    tran 4p $stop 0 4p
    let index = a * length(tunes) + t
    wrdata drive_$&index v(corep) i(vcorep) v(varp) i(vvarp)
    destroy $curplot
    let t = t + 1
  end
  let a = a + 1
end
.endc
.end
