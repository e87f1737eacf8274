latch offset by a slow input ramp -- @TITLE@
* The differential input ramps from -span to +span, one decision a clock
* period; the first period decided positive gives the trip point (Tcl).
.control
source @CIRCUIT@
let s = @FIRST@
while s < @LAST@
  let seed = @SEED@ + s
  setseed $&seed
  @REDRAW@
  tran @TSTEP@ @TSTOP@
  let vd = v(outp) - v(outn)
  meas tran tflip when vd=@VH@ rise=1
  meas tran vd0 find vd at=@TE0@
  echo SAMPLE $&s $&vd0 $&tflip
  setplot const
  destroy all
  let s = s + 1
end
quit
.endc
