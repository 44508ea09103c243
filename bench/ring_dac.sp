integral DAC output at both ends and vmid for the ring bench
* ============================================================================
* ring_dac.sp  DAC output at codes 0 and 1023, and vmid
* ============================================================================

.param dac_level = 0

* The ring deck's options: its 1 GOhm shunt on every node moves vi by 3-5 mV.
* Source stepping finds the operating point in a tenth of the time that gmin
* stepping takes at ss, and within 20 uV of it.
.options method=trap klu rshunt=1e9 abstol=1e-10 noopiter gminsteps=0

Vdd     vdd     0   {vdd}
Vss     vss     0   0
Vbiasen bias_en 0   {vdd}

* DAC at code 0 (dac_level 0) or 1023 (dac_level 1)
Vdacon  dacon   0   {dac_level * vdd}
Vdacoff dacoff  0   {(1 - dac_level) * vdd}
Vdaclow daclow  0   0

Xbias bias_en ibias_cp ibias_dac vmid vdd vss bias
* code ports in dac_code.py's order: top 30-0, fine 31-0, tap 31-0
Xdac
+ dacon dacon dacon dacon dacon dacon dacon dacon
+ dacon dacon dacon dacon dacon dacon dacon dacon
+ dacon dacon dacon dacon dacon dacon dacon dacon
+ dacon dacon dacon dacon dacon dacon dacon dacon
+ daclow daclow daclow daclow daclow daclow daclow daclow
+ daclow daclow daclow daclow daclow daclow daclow daclow
+ daclow daclow daclow daclow daclow daclow daclow daclow
+ daclow daclow daclow daclow daclow daclow dacoff dacon
+ daclow daclow daclow daclow daclow daclow daclow daclow
+ daclow daclow daclow daclow daclow daclow daclow daclow
+ daclow daclow daclow daclow daclow daclow daclow daclow
+ daclow daclow daclow daclow daclow daclow dacoff
+ ibias_dac vi vdd vss dac
* the pump's diode takes the bias copy; vp sits at vmid with the pump parked
Ndiode ibias_cp ibias_cp vss vss nmos_lvt l=40n nfin=4

* test currents for the output impedances, zero at the operating point
Itest    vss vi   dc 0 ac 1
Itestmid vss vmid dc 0 ac 0

* Output level, then its impedance at 1 kHz (resistance) and at 10 MHz
* (capacitance from the admittance), at each end
.control
* Every ac analysis solves its own operating point, so each end takes one sweep.
foreach level 0 1
  alterparam dac_level = $level
  reset
  op
  let level_v = v(vi)
  let mid_v = v(vmid)
  if $level = 0
    echo "vi_low_v = $&level_v"
  else
    echo "vi_high_v = $&level_v"
    echo "vmid_v = $&mid_v"
  end
  ac dec 1 1k 10meg
  let impedance = v(vi)
  let rout = real(impedance[0])
  let top = length(frequency) - 1
  let cout = imag(1 / impedance[$&top]) / (2 * pi * frequency[$&top])
  set rout_text = "$&rout"
  set cout_text = "$&cout"
  if $level = 0
    echo "rout_low_ohm = $rout_text"
    echo "cout_low_f = $cout_text"
  else
    echo "rout_high_ohm = $rout_text"
    echo "cout_high_f = $cout_text"
  end
end

* vmid, which the ring takes as vp, the same way at code 1023
alter itest acmag = 0
alter itestmid acmag = 1
ac dec 1 1k 10meg
let impedance = v(vmid)
let rout = real(impedance[0])
let top = length(frequency) - 1
let cout = imag(1 / impedance[$&top]) / (2 * pi * frequency[$&top])
echo "rmid_ohm = $&rout"
echo "cmid_f = $&cout"
.endc

.end
