* Locked steady state at the present trims, EN and RF: settle, then whole periods of every column into the file $locked_wave
* Starts from the deck's .ic values and needs the trim settings in the const plot
* 16 periods settle and 32 are kept, at 64 points a period of 2.4 GHz. The
* times are written out because $& prints six digits, which puts linearize's
* grid off the period by a thousandth of a step over the window.
setplot const
if abs(trim_period / 4.1666666666667e-10 - 1) gt 1e-9
  echo "Error: locked run: the trim settings are no longer at a carrier of 2.4 GHz"
end
tran 6.5104166666667e-12 2e-8 6.6666666666667e-9 6.5104166666667e-12

* columns in the order of blocks/ilpa/benches/locked.tcl
set locked_plot = $curplot
* the feed spiral's current in the sign of a supply's, as VDDPA's column
let feed = -i(l.xdut.xfeed.l2)
linearize v(rfout) v(xdut.drain) v(xdut.gate) feed v(pa_supply) i(vvdd) v(h_supply) i(vvddh) v(en_bias) i(ven_bias) v(en_inj) i(ven_inj) v(trim0) i(vtrim0) v(trim1) i(vtrim1) v(trim2) i(vtrim2) v(xdut.plate0) v(xdut.plate1) v(xdut.plate2)
wrdata $locked_wave v(rfout) v(xdut.drain) v(xdut.gate) feed v(pa_supply) i(vvdd) v(h_supply) i(vvddh) v(en_bias) i(ven_bias) v(en_inj) i(ven_inj) v(trim0) i(vtrim0) v(trim1) i(vtrim1) v(trim2) i(vtrim2) v(xdut.plate0) v(xdut.plate1) v(xdut.plate2)
set locked_lin_plot = $curplot
setplot const
destroy $locked_lin_plot
destroy $locked_plot
