design = "ugm_latch_array"
words = [
