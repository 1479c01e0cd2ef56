# ----------------------------------------------------------------------------
# progress.py   report lines printed as they are made
# ----------------------------------------------------------------------------

from collections.abc import Callable, Iterable


def say(line: str) -> None:
    """One progress line, flushed so that a piped run shows it."""
    print(line, flush=True)


class Report(list):
    """Report lines, each handed to a printer as it is added."""

    def __init__(self, printer: Callable[[str], None] | None = None):
        super().__init__()
        self.printer = printer

    def append(self, line: str) -> None:
        super().append(line)
        if self.printer:
            self.printer(line)

    def extend(self, lines: Iterable[str]) -> None:
        for line in lines:
            self.append(line)

    def __iadd__(self, lines: Iterable[str]) -> "Report":
        self.extend(lines)
        return self
