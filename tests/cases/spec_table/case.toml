include = "limits.toml"

[[spec]]
name   = "offset"
figure = "dc.offset_mv"
max    = 4

[[spec]]
name    = "offset_fast"
figure  = "dc.offset_mv"
max     = 4
corners = ["typ", "fast"]
about   = "offset, typ and fast"

[[spec]]
name    = "offset_mismatch"
figure  = "dc.offset_mv"
max     = 4
samples = 6

[[fault]]
name  = "short"
patch = "short.patch"
fails = "spec:offset_fast"
