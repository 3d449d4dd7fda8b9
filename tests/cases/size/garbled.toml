# a limits file that is not TOML
[[spec]
name = "delay_loss"
