* ============================================================================
* bias_sink.spice    regulated NMOS sink for the ibias pin
* ============================================================================

* The three ideal sources take the bench's own supply, so the IP's supply
* carries none of the sink's current. At current = 0 only subthreshold
* leakage is left, about 2 nA at ff and 125 C.
.subckt bias_sink supply pin vss current=0.5u

* ---------------------------------------------------------------- reference
ireference  supply    gate      {current}
icascode    supply    cascode   {current}
XMC1        gate      cascode   reference  vss     sg13_lv_nmos  w=20u   l=10u
XM1         reference gate      vss        vss     sg13_lv_nmos  w=1u    l=40u
* holds the bottom pair's drains 0.18 V to 0.25 V above ground
XM5         cascode   cascode   vss        vss     sg13_lv_nmos  w=1u    l=10u

* ---------------------------------------------------------------- output
* 1/40 um keeps the off current at ff and 125 C near 2 nA
XMC2        pin       regulate  output     vss     sg13_lv_nmos  w=20u   l=10u
XM2         output    gate      vss        vss     sg13_lv_nmos  w=1u    l=40u

* ---------------------------------------------------------------- regulation amplifier
* The output drain is held at the reference drain by feedback, because even a
* 40 um bottom pair under a plain cascode moved by about 1 % over the pin's
* range at ff and 125 C.
itail       supply    tail      {current}
XMP1        load      reference tail       supply  sg13_lv_pmos  w=4u    l=4u
XMP2        regulate  output    tail       supply  sg13_lv_pmos  w=4u    l=4u
XMN3        load      load      vss        vss     sg13_lv_nmos  w=0.5u  l=20u
XMN4        regulate  load      vss        vss     sg13_lv_nmos  w=0.5u  l=20u

.ends bias_sink
