# a limits file without the delay_loss row
kind = "cells"

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_ns"
max = 5
