# ----------------------------------------------------------------------
# toml_dates.toml  dates and times for the configuration reader
# ----------------------------------------------------------------------

stamp = 1979-05-27T07:32:00Z
local = 1979-05-27 07:32:00
day   = 1979-05-27

[run]
time = 07:32:00
