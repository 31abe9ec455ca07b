ILPA sizing: MIM capacitance and the four spirals at the corner

@HEADER@

* two MIM squares give the area and edge terms
Xsmall small 0 cap_cmim w=10u l=10u
Vsmall small 0 dc 0 ac 1
Xlarge large 0 cap_cmim w=30u l=30u
Vlarge large 0 dc 0 ac 1

* each spiral from LA, with LB and SUB grounded
Xfeed feed 0 0 inductor2 @FEED@
Ifeed 0 feed dc 1m ac 1
Xseries series 0 0 inductor2 @SERIES@
Iseries 0 series dc 1m ac 1
Xtank tank 0 0 inductor2 @TANK@
Itank 0 tank dc 1m ac 1
Xtrap trap 0 0 inductor2 @TRAP@
Itrap 0 trap dc 1m ac 1

.control
op
let feed_dc = v(feed) / 1e-3
let series_dc = v(series) / 1e-3
let tank_dc = v(tank) / 1e-3
let trap_dc = v(trap) / 1e-3
echo "feed_dc_ohm = $&feed_dc"
echo "series_dc_ohm = $&series_dc"
echo "tank_dc_ohm = $&tank_dc"
echo "trap_dc_ohm = $&trap_dc"

ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2 * pi * frequency
let small_pf = imag(-i(Vsmall)) / omega * 1e12
let large_pf = imag(-i(Vlarge)) / omega * 1e12
echo "mim_10_pf = $&small_pf"
echo "mim_30_pf = $&large_pf"

* the series branch, without the LA end's capacitance
let feed_z = 1 / (1 / v(feed) - j(omega * @FEED_CS@))
let series_z = 1 / (1 / v(series) - j(omega * @SERIES_CS@))
let tank_z = 1 / (1 / v(tank) - j(omega * @TANK_CS@))
let trap_z = 1 / (1 / v(trap) - j(omega * @TRAP_CS@))
let feed_nh = imag(feed_z) / omega * 1e9
let feed_ohm = real(feed_z)
let series_nh = imag(series_z) / omega * 1e9
let series_ohm = real(series_z)
let tank_nh = imag(tank_z) / omega * 1e9
let tank_ohm = real(tank_z)
echo "feed_nh = $&feed_nh"
echo "feed_ohm = $&feed_ohm"
echo "series_nh = $&series_nh"
echo "series_ohm = $&series_ohm"
echo "tank_nh = $&tank_nh"
echo "tank_ohm = $&tank_ohm"
let trap_nh = imag(trap_z) / omega * 1e9
let trap_ohm = real(trap_z)
echo "trap_nh = $&trap_nh"
echo "trap_ohm = $&trap_ohm"
.endc

.end
