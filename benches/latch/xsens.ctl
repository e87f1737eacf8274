latch cross-pair sensitivity: input trip point with a series gate source -- @TITLE@
* For vs = -@VS@ and +@VS@ in series with the gate of @DEVICE@, the input
* trip point is found by bisection as in offset_bisect.ctl: DC inputs, one
* decision a run, the interval from -@SPAN@ to +@SPAN@ halved @STEPS@ times.
* Tcl takes divider = 2 vs / (trip(+vs) - trip(-vs)).
.control
source @CIRCUIT@
let k = -1
while k lt 2
  let vsv = k * @VS@
  alter vs dc = $&vsv
  let lo = -@SPAN@
  let hi = @SPAN@
  let i = 0
  while i lt @STEPS@
    let mid = (lo + hi) / 2
    let vpv = @VCM@ + mid / 2
    let vnv = @VCM@ - mid / 2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    tran @TSTEP@ @TSTOP@
    let vd = v(outp) - v(outn)
    meas tran vdend find vd at=@TE0@
    if vdend gt 0
      let hi = mid
    else
      let lo = mid
    end
    setplot const
    destroy all
    let i = i + 1
  end
  echo TRIP $&vsv $&lo $&hi
  let k = k + 2
end
quit
.endc
