kind = "models"

[[corner]]
name    = "tt"
process = "tt"

[[spec]]
name   = "startup"
figure = "startup.start_us"
max    = 100

[[spec]]
name   = "stability_diff"
figure = "stability.pm_diff_deg"
min    = 60

[[spec]]
name    = "stability_stretch"
figure  = "stability.pm_diff_deg"
min     = 80
stretch = true
