# Ledtrim calibration logic slack by corner

# Record the worst slack of each corner
# The stock report keeps only the worst over all corners.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -min -corner $corner]
}
