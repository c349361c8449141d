# CORNER SLACK
# The flow's own slack metrics are the worst over both corners, so each corner is
# recorded here as well, on the extracted parasitics of the final report.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -scene $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -scene $corner -min]
}
