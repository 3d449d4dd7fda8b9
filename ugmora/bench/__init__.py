"""Section benches of the footer and its bit cells"""


class BenchError(RuntimeError):
    pass
