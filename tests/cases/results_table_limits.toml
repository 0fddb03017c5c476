# corners and one locked row for the results table's tests

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "return_loss"
figure = "input.return_loss_db"
min = 12
unit = "dB"
about = "Differential return loss, 10 MHz to 4 GHz"
