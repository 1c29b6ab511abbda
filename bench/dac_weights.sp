dac_weights: bit capacitances of capacitor_dac from AC currents into its held plates

* ============================================================================
* dac_weights.sp    bit and plate capacitances of capacitor_dac
* ============================================================================

* Run by tsense.model_inl_bench, which puts the corner's header, with the
* kit's mismatch sections and a seed, and the cells' netlist ahead of this.

* ---------------------------------------------------------------- supply and references
* The plates are held at vcm, so the current into each plate source is the
* charge that a moving bottom plate couples to it. Every reference carries an
* AC source that the control block sets for each measurement.
vsupply   vdd      0  {vdd}
vground   vss      0  0
vplate_a  plate_a  0  dc 0.800 ac 0
vplate_b  plate_b  0  dc 0.800 ac 0
vvmid     vmid     0  dc 0.200 ac 0
vvrefp    vrefp    0  dc 0.264 ac 0
vvrefn    vrefn    0  dc 0.136 ac 0
vsense    sense    0  dc 0.700 ac 0

* ---------------------------------------------------------------- controls
* static gate levels, set between runs by alter
vsample_a  sample_a  0  0
vsample_b  sample_b  0  0
vconnect_a connect_a 0  0
vconnect_b connect_b 0  0
vshort     short     0  0
vmid9      mid9      0  {vdd}
vmid8      mid8      0  {vdd}
vmid7      mid7      0  {vdd}
vmid6      mid6      0  {vdd}
vmid5      mid5      0  {vdd}
vmid4      mid4      0  {vdd}
vmid3      mid3      0  {vdd}
vmid2      mid2      0  {vdd}
vmid1      mid1      0  {vdd}
vmid0      mid0      0  {vdd}
vup8       up8       0  0
vup7       up7       0  0
vup6       up6       0  0
vup5       up5       0  0
vup4       up4       0  0
vup3       up3       0  0
vup2       up2       0  0
vup1       up1       0  0
vup0       up0       0  0
vdown8     down8     0  0
vdown7     down7     0  0
vdown6     down6     0  0
vdown5     down5     0  0
vdown4     down4     0  0
vdown3     down3     0  0
vdown2     down2     0  0
vdown1     down1     0  0
vdown0     down0     0  0

XDUT plate_a plate_b sense vrefp vrefn vmid sample_a sample_b connect_a connect_b
+ short mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 down8 down7 down6 down5 down4 down3
+ down2 down1 down0 vdd vss capacitor_dac

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

* ---------------------------------------------------------------- bits 0 to 8
* Up ties bit i of A to vrefp and of B to vrefn, down the other way round;
* the moving reference then reaches one array's bit alone.
alter vvrefp ac = 1
foreach bit 0 1 2 3 4 5 6 7 8
  alter vmid$bit dc = 0
  alter vup$bit dc = $high
  ac lin 1 10k 10k
  let cap_a = 1e15 * imag(i(vplate_a)) / (2 * pi * 10k)
  echo "cap_a_$bit = $&cap_a"
  alter vup$bit dc = 0
  alter vdown$bit dc = $high
  ac lin 1 10k 10k
  let cap_b = 1e15 * imag(i(vplate_b)) / (2 * pi * 10k)
  echo "cap_b_$bit = $&cap_b"
  alter vdown$bit dc = 0
  alter vmid$bit dc = $high
end
alter vvrefp ac = 0

* ---------------------------------------------------------------- dummy bit
* Bits 0 to 8 go up, so that vmid reaches the dummy alone.
foreach bit 0 1 2 3 4 5 6 7 8
  alter vmid$bit dc = 0
  alter vup$bit dc = $high
end
alter vvmid ac = 1
ac lin 1 10k 10k
let cap_a = 1e15 * imag(i(vplate_a)) / (2 * pi * 10k)
let cap_b = 1e15 * imag(i(vplate_b)) / (2 * pi * 10k)
echo "cap_a_9 = $&cap_a"
echo "cap_b_9 = $&cap_b"
alter vvmid ac = 0
foreach bit 0 1 2 3 4 5 6 7 8
  alter vup$bit dc = 0
  alter vmid$bit dc = $high
end

* ---------------------------------------------------------------- plates and buses
* Total capacitance of each plate with every other node held; the model
* subtracts the bits and the coupling to the other plate.
alter vplate_a ac = 1
ac lin 1 10k 10k
let total_a  = -1e15 * imag(i(vplate_a)) / (2 * pi * 10k)
let coupling = 1e15 * imag(i(vplate_b)) / (2 * pi * 10k)
echo "plate_total_a = $&total_a"
echo "plate_coupling = $&coupling"
alter vplate_a ac = 0
alter vplate_b ac = 1
ac lin 1 10k 10k
let total_b = -1e15 * imag(i(vplate_b)) / (2 * pi * 10k)
echo "plate_total_b = $&total_b"
alter vplate_b ac = 0

alter vsense ac = 1
alter vconnect_a dc = $high
ac lin 1 10k 10k
let bus = -1e15 * imag(i(vsense)) / (2 * pi * 10k)
echo "bus_a = $&bus"
alter vconnect_a dc = 0
alter vconnect_b dc = $high
ac lin 1 10k 10k
let bus = -1e15 * imag(i(vsense)) / (2 * pi * 10k)
echo "bus_b = $&bus"
.endc
.end
