* Switch on-resistance sweep

* Close every switch
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0

* Hold 10 mV across every switch, centred on the swept level
Vlevel level 0 0.9
Bhigh high 0 V=v(level)+0.005
Blow low 0 V=v(level)-0.005

* Build S_in, S_ref and S_fr from one unit each
XSIN high in en enb vdd 0 fresma_tg
Vin in low 0
XSREF high ref en enb vdd 0 fresma_tg
Vref ref low 0
XSFR high fr en enb vdd 0 fresma_tg
Vfr fr low 0

* Build S_fo from two units
XSFO1 high fo en enb vdd 0 fresma_tg
XSFO2 high fo en enb vdd 0 fresma_tg
Vfo fo low 0

* Build S_az from two units
XSAZ1 high az en enb vdd 0 fresma_tg
XSAZ2 high az en enb vdd 0 fresma_tg
Vaz az low 0

.control
set num_threads=1
save i(vin) i(vref) i(vfr) i(vfo) i(vaz)

* Sweep the S_az range
dc vlevel 0.55 0.65 0.005
let az_worst = vecmax(0.01/i(vaz))
set az_ohm = $&az_worst

* Sweep the full signal range
dc vlevel 0.5 1.3 0.005
let fo_worst = vecmax(0.01/i(vfo))

* Take the worst of the single units
let in_worst = vecmax(0.01/i(vin))
let ref_worst = vecmax(0.01/i(vref))
let fr_worst = vecmax(0.01/i(vfr))
if ref_worst > in_worst
  let in_worst = ref_worst
end
if fr_worst > in_worst
  let in_worst = fr_worst
end

echo "ron_az_ohm = $az_ohm"
echo "ron_fo_ohm = $&fo_worst"
echo "ron_in_ohm = $&in_worst"
.endc

.end
