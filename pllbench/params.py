# ------------------------------------------------------------------------------
# params.py    loop model parameter file, written and read
# ------------------------------------------------------------------------------
import math
import re

from .waveform import MeasurementError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class ParameterFile:
    """Lines of a parameter file: comments, 'name value' and table rows 'name a b c'."""

    def __init__(self, title):
        self.lines = [f"# {title}"]
        self.names = set()

    def comment(self, text):
        self.lines.append(f"# {text}")

    def value(self, name, number):
        if name in self.names:
            raise MeasurementError(f"{name} is given twice")
        self.names.add(name)
        self.lines.append(f"{name:<28s} {_number(name, number)}")

    def row(self, name, *numbers):
        self.lines.append(f"{name:<28s} " + " ".join(_number(name, number) for number in numbers))

    def text(self):
        return "\n".join(self.lines) + "\n"

    def write(self, path):
        path.write_text(self.text())
        return path


def _number(name, number):
    if not NAME.match(name):
        raise MeasurementError(f"{name!r} is not a parameter name")
    if isinstance(number, int):
        return str(number)
    number = float(number)
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is {number}")
    return f"{number:.9e}"


def read(text):
    """({name: value}, {name: [row, ...]}) of a parameter file's text; single-number lines are values."""
    values, rows = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not NAME.match(words[0]) or len(words) < 2:
            raise MeasurementError(f"line {number} is not a parameter: {line!r}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"line {number} holds a word that is not a number: {line!r}") from None
        if len(numbers) == 1:
            if words[0] in values:
                raise MeasurementError(f"{words[0]} is given twice")
            values[words[0]] = numbers[0]
        else:
            rows.setdefault(words[0], []).append(numbers)
    return values, rows
