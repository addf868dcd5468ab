# The flow's metrics hold only the worst slack over all corners, so we add each corner's
# from the same session, after the final parasitics are read.
foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
    utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}
