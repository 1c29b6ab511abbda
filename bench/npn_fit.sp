* npn_fit.sp    dVBE of npn13G2 alone with ideal currents at the typical corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

* The sensor's QS: four emitters, no self-heating network
xunit  unit  unit  0 0 npn13G2 Nx=4 selft=0
xhigh  high  high  0 0 npn13G2 Nx=4 selft=0
iunit  0 unit  0.5u
ihigh  0 high  8u

.control
set num_threads=1
foreach celsius -40 27 125
  set temp = $celsius
  option temp = $celsius
  op
  echo "dvbe_$celsius = $&v(high) $&v(unit)"
  let dvbe = v(high) - v(unit)
  print dvbe
end
.endc
.end
