import sys
import threading


class Progress:
    """Tables finished and runs started, on stderr so that stdout keeps the summary lines.

    A terminal gets one line that is redrawn in place; a log gets one line for each finished table.
    """

    def __init__(self, corner: str, cap: int, cells: int, stream=None):
        self.corner = corner
        self.cap = cap
        self.cells = cells
        self.stream = sys.stderr if stream is None else stream
        self.terminal = self.stream.isatty()
        self.expected: dict[str, int] = {}
        self.done = 0
        self.started = 0
        self.reused = 0
        self.drawn = False
        self.lock = threading.Lock()

    def expect(self, cell: str, tables: int) -> None:
        with self.lock:
            self.expected[cell] = tables
            if len(self.expected) == self.cells and not self.terminal:
                self.write(f"{self.corner}: {self.total()} tables in {self.cells} cells")
            self.draw()

    def table(self, cell: str, name: str) -> None:
        with self.lock:
            self.done += 1
            if not self.terminal:
                self.write(f"{self.corner}: {cell} {name} finished, {self.state()}")
            self.draw()

    def runs(self, started: int, reused: int) -> None:
        with self.lock:
            # counts read by several threads can arrive out of order
            self.started = max(self.started, started)
            self.reused = max(self.reused, reused)
            self.draw()

    def notice(self, text: str) -> None:
        with self.lock:
            self.write(f"{self.corner}: {text}")
            self.draw()

    def finish(self) -> None:
        with self.lock:
            if self.drawn:
                self.stream.write("\n")
                self.stream.flush()
                self.drawn = False

    def total(self) -> str:
        return str(sum(self.expected.values())) if len(self.expected) == self.cells else "?"

    def state(self) -> str:
        text = f"{self.done}/{self.total()} tables, {self.started}/{self.cap} runs"
        if self.reused:
            text += f", {self.reused} reused"
        return text

    def draw(self) -> None:
        if self.terminal:
            self.stream.write(f"\r{self.corner}: {self.state()}\x1b[K")
            self.stream.flush()
            self.drawn = True

    def write(self, line: str) -> None:
        if self.drawn:
            self.stream.write("\r\x1b[K")
            self.drawn = False
        self.stream.write(line + "\n")
        self.stream.flush()
