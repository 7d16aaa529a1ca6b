# Gulf trim worst slack by corner

# Record setup and hold at each corner in the step's metrics
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  utl::metric_float "timing__setup__ws__$corner" $setup
  utl::metric_float "timing__hold__ws__$corner" $hold
  puts "Worst slack at $corner: setup $setup ns, hold $hold ns"
}
