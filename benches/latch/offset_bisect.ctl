latch offset by bisection of the trip point -- @TITLE@
* Independent of the ramp: DC inputs, one decision a run, the interval
* holding the trip point halved @STEPS@ times for each mismatch sample.
.control
source @CIRCUIT@
let s = @FIRST@
while s < @LAST@
  let seed = @SEED@ + s
  setseed $&seed
  @REDRAW@
  let lo = -@SPAN@
  let hi = @SPAN@
  let i = 0
  while i < @STEPS@
    let mid = (lo + hi) / 2
    let vpv = @VCM@ + mid / 2
    let vnv = @VCM@ - mid / 2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    tran @TSTEP@ @TSTOP@
    let vd = v(outp) - v(outn)
    meas tran vdend find vd at=@TE0@
    if vdend > 0
      let hi = mid
    else
      let lo = mid
    end
    setplot const
    destroy all
    let i = i + 1
  end
  echo SAMPLE $&s $&lo $&hi
  let s = s + 1
end
quit
.endc
