# a limits file whose wakeup row has a text bound
kind = "cells"

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_ns"
max = "5 ns"
