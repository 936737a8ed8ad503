kind = "models"
[[corner]
name = "tt_lowrc_1v62_m40c"
