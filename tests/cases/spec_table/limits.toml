kind = "models"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 50
about  = "open-loop gain"

[[spec]]
name    = "swing"
figure  = "tran.swing_v"
min     = 1
about   = "output swing"
stretch = true
