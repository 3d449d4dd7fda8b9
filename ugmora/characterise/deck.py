"""ngspice decks with a control loop over points"""

from ugmora.characterise.spice import model_lines


def number(value):
    return f"{value:.6g}"


class Deck:
    def __init__(self, title, corner, netlists):
        self.corner = corner
        self.lines = [title, *model_lines(corner)]
        self.lines += [f'.include "{path}"' for path in netlists]
        self.lines += [f".temp {number(corner.temp)}", ".option nopage"]
        self.params = {"vdd": corner.vdd}
        self.control = []

    def param(self, **values):
        self.params.update(values)

    def add(self, *lines):
        self.lines.extend(lines)

    def point(self, values, analysis, measures):
        """One simulation: set the parameters, run, measure and print."""
        for name, value in values.items():
            if name not in self.params:
                raise KeyError(f"deck has no parameter {name}")
            self.control.append(f"alterparam {name} = {number(value)}")
        self.control += ["reset", analysis]
        self.control += measures
        self.control.append("destroy all")

    def text(self):
        params = " ".join(f"{name}={number(value)}" for name, value in self.params.items())
        body = [self.lines[0], f".param {params}", *self.lines[1:]]
        return "\n".join([*body, ".control", "set num_threads=1", *self.control, ".endc", ".end", ""])


def measure(kind, name, expression):
    """A .meas line whose vector is cleared first, so a failed one is never read stale."""
    return [f"unlet {name}", f"meas tran {name} {kind} {expression}"]


def echo(key, vector):
    return f'echo "ugm: {key} = $&{vector}"'
