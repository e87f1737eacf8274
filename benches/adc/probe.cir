* kit probe for the ADC hand analysis -- @TITLE@
* Many copies of one device in one run: each copy draws its own mismatch,
* so one run gives the spread; the mean gives the nominal value. Sourced
* by probe.ctl, which fixes the seed and redraws before the analysis.
@MODELS@
.options num_threads=1
.temp 27
@BODY@
.end
