* trimstep  Output offset against forced trim codes over temperature

.include $ROOT/cells/ocavo_drive.spice

.param t4=0 t3=0 t2=0 t1=0 t0=0 h1=0 h0=0

vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vzero   zero  0  0
vt4     t4    0  {t4*vdd}
vt3     t3    0  {t3*vdd}
vt2     t2    0  {t2*vdd}
vt1     t1    0  {t1*vdd}
vt0     t0    0  {t0*vdd}
vh1     h1    0  {h1*vdd}
vh0     h0    0  {h0*vdd}
vsrcp   srcp  0  0.5
vsrcn   srcn  0  0.5
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200
xdut    inp inn vcm en zero track zero t4 t3 t2 t1 t0 h1 h0
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1

* Each analysis makes a new plot, so results carry over as variables. The
* step is the output move a code, positive where the code lowers the held
* voltage as it should. The temperature is set after each reset, which
* restores the run's own.
foreach temperature -40 27 85
  set label = $temperature
  if $temperature < 0
    set label = m40
  end

  alterparam t4=0
  alterparam t3=0
  alterparam t2=0
  alterparam t1=0
  alterparam t0=0
  reset
  option temp=$temperature
  op
  let d = v(xdut.outp) - v(xdut.outn)
  set base = $&d

  alterparam t3=1
  reset
  option temp=$temperature
  op
  let d = (v(xdut.outp) - v(xdut.outn) - $base) * 1000 / 8
  echo "step_p8_{$label}_mv = $&d"

  alterparam t4=1
  reset
  option temp=$temperature
  op
  let d = (v(xdut.outp) - v(xdut.outn) - $base) * 1000 / 8
  let d = -d
  echo "step_m8_{$label}_mv = $&d"

  alterparam t2=1
  alterparam t1=1
  alterparam t0=1
  reset
  option temp=$temperature
  op
  let d = (v(xdut.outp) - v(xdut.outn) - $base) * 1000 / 15
  let d = -d
  echo "step_m15_{$label}_mv = $&d"

  alterparam t4=0
  reset
  option temp=$temperature
  op
  let d = (v(xdut.outp) - v(xdut.outn) - $base) * 1000 / 15
  echo "step_p15_{$label}_mv = $&d"
end
.endc
.end
