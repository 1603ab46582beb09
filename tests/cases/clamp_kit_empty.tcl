# ----------------------------------------------------------------------
# clamp_kit_empty.tcl  kit clamp script without kit_clamp::clamp
# ----------------------------------------------------------------------

namespace eval kit_clamp {}
