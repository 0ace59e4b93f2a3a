import re

from helda.model import HeldaError

MAX_NAMES = 16

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_TOKEN = re.compile(r"\s*(?:([A-Za-z0-9_]+)|(\S))")


def _check_name(name):
    if not isinstance(name, str) or not _NAME.match(name):
        raise HeldaError(f"logic: bad name {name!r}")
    return name


def _check_level(name, value):
    if value is True or value is False or value in (0, 1):
        return int(value)
    raise HeldaError(f"logic: {name} = {value!r} is not 0 or 1")


def _sorted_names(names):
    names = list(names)
    for name in names:
        _check_name(name)
    if len(set(names)) != len(names):
        raise HeldaError(f"logic: repeated name in {names}")
    if len(names) > MAX_NAMES:
        raise HeldaError(f"logic: {len(names)} names, at most {MAX_NAMES} are handled")
    return tuple(sorted(names))


def _expand(table, names, wider):
    positions = [wider.index(name) for name in names]
    result = 0
    for row in range(1 << len(wider)):
        narrow = 0
        for bit, position in enumerate(positions):
            narrow |= ((row >> position) & 1) << bit
        if (table >> narrow) & 1:
            result |= 1 << row
    return result


def _drop(table, count, bit):
    """Table with variable `bit` removed, taken from the cofactor at 0."""
    result = 0
    low = (1 << bit) - 1
    for row in range(1 << (count - 1)):
        source = (row & low) | ((row & ~low) << 1)
        if (table >> source) & 1:
            result |= 1 << row
    return result


def _depends(table, count, bit):
    for row in range(1 << count):
        if not (row >> bit) & 1:
            if ((table >> row) & 1) != ((table >> (row | (1 << bit))) & 1):
                return True
    return False


class Expr:
    __slots__ = ("names", "table", "_support", "_reduced")

    def __init__(self, names, table):
        names = _sorted_names(names)
        full = (1 << (1 << len(names))) - 1
        if not isinstance(table, int) or table < 0 or table > full:
            raise HeldaError(f"logic: table {table!r} does not fit {len(names)} names")
        object.__setattr__(self, "names", names)
        object.__setattr__(self, "table", table)

        # reduce to the support so equality and hash ignore redundant names
        support = list(names)
        reduced = table
        for bit in reversed(range(len(names))):
            if not _depends(reduced, len(support), bit):
                reduced = _drop(reduced, len(support), bit)
                del support[bit]
        object.__setattr__(self, "_support", tuple(support))
        object.__setattr__(self, "_reduced", reduced)

    def __setattr__(self, key, value):
        raise AttributeError("Expr is immutable")

    # constructors

    @classmethod
    def const(cls, value):
        return cls((), 1 if _check_level("constant", value) else 0)

    @classmethod
    def var(cls, name):
        return cls((name,), 0b10)

    @classmethod
    def from_function(cls, names, function):
        names = _sorted_names(names)
        table = 0
        for row in range(1 << len(names)):
            assign = {name: (row >> bit) & 1 for bit, name in enumerate(names)}
            try:
                value = function(assign)
            except HeldaError:
                raise
            except Exception as error:
                raise HeldaError(f"logic: function failed at {assign}: {error}") from error
            if _check_level("function value", value):
                table |= 1 << row
        return cls(names, table)

    @classmethod
    def from_minterms(cls, names, rows):
        names = _sorted_names(names)
        table = 0
        for assign in rows:
            extra = set(assign) - set(names)
            if extra:
                raise HeldaError(f"logic: minterm {assign} names {sorted(extra)} outside {list(names)}")
            row = 0
            for bit, name in enumerate(names):
                if name not in assign:
                    raise HeldaError(f"logic: minterm {assign} has no value for {name}")
                row |= _check_level(name, assign[name]) << bit
            table |= 1 << row
        return cls(names, table)

    @classmethod
    def parse(cls, text):
        return _Parser(text).parse()

    # operators

    def _combine(self, other, operation):
        if not isinstance(other, Expr):
            return NotImplemented
        wider = tuple(sorted(set(self.names) | set(other.names)))
        left = _expand(self.table, self.names, wider)
        right = _expand(other.table, other.names, wider)
        full = (1 << (1 << len(wider))) - 1
        return Expr(wider, operation(left, right) & full)

    def __and__(self, other):
        return self._combine(other, lambda left, right: left & right)

    def __or__(self, other):
        return self._combine(other, lambda left, right: left | right)

    def __xor__(self, other):
        return self._combine(other, lambda left, right: left ^ right)

    def __invert__(self):
        full = (1 << (1 << len(self.names))) - 1
        return Expr(self.names, self.table ^ full)

    # queries

    def evaluate(self, assign):
        row = 0
        for bit, name in enumerate(self.names):
            if name not in assign:
                raise HeldaError(f"logic: no value for {name} in {self.to_liberty()}")
            row |= _check_level(name, assign[name]) << bit
        return (self.table >> row) & 1

    def restrict(self, assign):
        fixed = {name: _check_level(name, value) for name, value in assign.items() if name in self.names}
        free = [name for name in self.names if name not in fixed]

        def cofactor(values):
            return self.evaluate({**values, **fixed})

        return Expr.from_function(free, cofactor)

    def support(self):
        return self._support

    def __eq__(self, other):
        if not isinstance(other, Expr):
            return NotImplemented
        return self._support == other._support and self._reduced == other._reduced

    def __hash__(self):
        return hash((self._support, self._reduced))

    def __repr__(self):
        return f"Expr.parse({self.to_liberty()!r})"

    def __str__(self):
        return self.to_liberty()

    # writing

    def to_liberty(self):
        names = self._support
        count = len(names)
        ones = [row for row in range(1 << count) if (self._reduced >> row) & 1]
        if not ones:
            return "0"
        if len(ones) == 1 << count:
            return "1"

        primes = _prime_implicants(ones, count)
        cover = _minimum_cover(ones, primes, count)

        products = []
        for value, free in sorted(cover, key=lambda cube: _cube_order(cube, count)):
            literals = []
            for bit in range(count):
                if not (free >> bit) & 1:
                    literal = names[bit] if (value >> bit) & 1 else "!" + names[bit]
                    literals.append(literal)
            products.append(literals)

        if len(products) == 1:
            return " & ".join(products[0])
        terms = [literals[0] if len(literals) == 1 else "(" + " & ".join(literals) + ")" for literals in products]
        return " | ".join(terms)


# minimisation

def _cube_order(cube, count):
    value, free = cube
    key = []
    for bit in range(count):
        if (free >> bit) & 1:
            key.append(2)
        else:
            key.append(0 if (value >> bit) & 1 else 1)
    return tuple(key)


def _literal_count(cube, count):
    return count - bin(cube[1]).count("1")


def _covers(cube, row):
    value, free = cube
    return (row & ~free) == value


def _prime_implicants(ones, count):
    current = {(row, 0) for row in ones}
    primes = set()
    while current:
        merged = set()
        used = set()
        by_free = {}
        for cube in current:
            by_free.setdefault(cube[1], []).append(cube)
        for free, cubes in by_free.items():
            present = set(cubes)
            for value, _ in cubes:
                for bit in range(count):
                    flag = 1 << bit
                    if free & flag or value & flag:
                        continue
                    partner = (value | flag, free)
                    if partner in present:
                        merged.add((value, free | flag))
                        used.add((value, free))
                        used.add(partner)
        primes |= current - used
        current = merged
    return sorted(primes, key=lambda cube: (_literal_count(cube, count), _cube_order(cube, count)))


def _bits(mask):
    while mask:
        low = mask & -mask
        yield low.bit_length() - 1
        mask ^= low


def _minimum_cover(ones, primes, count):
    """Fewest products, then fewest literals, by branch and bound."""
    index = {row: position for position, row in enumerate(ones)}
    masks = []
    for cube in primes:
        mask = 0
        for row in ones:
            if _covers(cube, row):
                mask |= 1 << index[row]
        masks.append(mask)
    costs = [_literal_count(cube, count) for cube in primes]
    covering = [0] * len(ones)
    for p, mask in enumerate(masks):
        for m in _bits(mask):
            covering[m] |= 1 << p

    best = {"cost": (len(primes) + 1, 0), "chosen": None}

    def reduce(uncovered, alive, chosen, literals):
        while True:
            changed = False

            # essential primes
            for m in _bits(uncovered):
                if not (uncovered >> m) & 1:
                    continue
                options = covering[m] & alive
                if not options:
                    return None
                if options & (options - 1) == 0:
                    p = options.bit_length() - 1
                    chosen = chosen + [p]
                    literals += costs[p]
                    uncovered &= ~masks[p]
                    alive &= ~options
                    changed = True

            # primes covered by a cheaper or equal one
            useful = sorted(
                ((masks[p] & uncovered, p) for p in _bits(alive) if masks[p] & uncovered),
                key=lambda prime: (-bin(prime[0]).count("1"), costs[prime[1]], prime[1]),
            )
            before = alive
            alive = 0
            kept = []
            for cover, p in useful:
                if not any(cover & ~larger == 0 and costs[q] <= costs[p] for larger, q in kept):
                    kept.append((cover, p))
                    alive |= 1 << p
            if alive != before:
                changed = True

            # minterms whose cover implies another one
            rows = sorted(
                ((covering[m] & alive, m) for m in _bits(uncovered)),
                key=lambda row: (bin(row[0]).count("1"), row[1]),
            )
            kept = []
            for cover, m in rows:
                if any(smaller & ~cover == 0 for smaller in kept):
                    uncovered &= ~(1 << m)
                    changed = True
                else:
                    kept.append(cover)

            if not changed:
                return uncovered, alive, chosen, literals

    def lower_bound(uncovered, alive):
        # minterms that share no prime each need a product of their own
        bound = 0
        remaining = uncovered
        while remaining:
            minterm = (remaining & -remaining).bit_length() - 1
            bound += 1
            for p in _bits(covering[minterm] & alive):
                remaining &= ~masks[p]
            remaining &= ~(1 << minterm)
        return bound

    def search(uncovered, alive, chosen, literals):
        state = reduce(uncovered, alive, chosen, literals)
        if state is None:
            return
        uncovered, alive, chosen, literals = state
        if not uncovered:
            if (len(chosen), literals) < best["cost"]:
                best["cost"] = (len(chosen), literals)
                best["chosen"] = chosen
            return
        if (len(chosen) + lower_bound(uncovered, alive), literals) >= best["cost"]:
            return

        # branch on the minterm with the fewest covering primes
        target = min(_bits(uncovered), key=lambda m: (bin(covering[m] & alive).count("1"), m))
        options = sorted(
            _bits(covering[target] & alive),
            key=lambda p: (-bin(masks[p] & uncovered).count("1"), costs[p], p),
        )
        # a later branch leaves out the primes of earlier ones, whose covers are already searched
        for p in options:
            alive &= ~(1 << p)
            search(uncovered & ~masks[p], alive, chosen + [p], literals + costs[p])

    search((1 << len(ones)) - 1, (1 << len(primes)) - 1, [], 0)

    covered = 0
    for p in best["chosen"] or []:
        covered |= masks[p]
    if covered != (1 << len(ones)) - 1:
        raise HeldaError("logic: no cover found for a non-constant function")
    return [primes[p] for p in best["chosen"]]


# parsing

class _Parser:
    def __init__(self, text):
        if not isinstance(text, str):
            raise HeldaError(f"logic: expression {text!r} is not text")
        self.text = text
        self.tokens = []
        position = 0
        while position < len(text):
            match = _TOKEN.match(text, position)
            if match is None:
                break
            word, symbol = match.group(1), match.group(2)
            if word is not None:
                self.tokens.append(("word", word, match.start(1)))
            elif symbol is not None:
                if symbol not in "!'*&+|^()":
                    raise HeldaError(f"logic: unexpected {symbol!r} at column {match.start(2) + 1} of {text!r}")
                self.tokens.append((symbol, symbol, match.start(2)))
            position = match.end()
        self.position = 0

    def fail(self, message):
        if self.position < len(self.tokens):
            where = f"at column {self.tokens[self.position][2] + 1}"
        else:
            where = "at the end"
        raise HeldaError(f"logic: {message} {where} of {self.text!r}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][0]
        return None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise HeldaError(f"logic: empty expression {self.text!r}")
        result = self.parse_or()
        if self.peek() is not None:
            self.fail("unexpected token")
        return result

    # precedence as in Liberty: inversion, then xor, then and, then or

    def parse_or(self):
        result = self.parse_and()
        while self.peek() in ("+", "|"):
            self.take()
            result = result | self.parse_and()
        return result

    def parse_and(self):
        result = self.parse_xor()
        while True:
            kind = self.peek()
            if kind in ("&", "*"):
                self.take()
            elif kind not in ("word", "(", "!"):
                return result
            result = result & self.parse_xor()

    def parse_xor(self):
        result = self.parse_unary()
        while self.peek() == "^":
            self.take()
            result = result ^ self.parse_unary()
        return result

    def parse_unary(self):
        if self.peek() == "!":
            self.take()
            return ~self.parse_unary()
        result = self.parse_primary()
        while self.peek() == "'":
            self.take()
            result = ~result
        return result

    def parse_primary(self):
        kind = self.peek()
        if kind == "word":
            _, word, _ = self.take()
            if word in ("0", "1"):
                return Expr.const(int(word))
            if not _NAME.match(word):
                self.position -= 1
                self.fail(f"bad name {word!r}")
            return Expr.var(word)
        if kind == "(":
            self.take()
            result = self.parse_or()
            if self.peek() != ")":
                self.fail("missing ')'")
            self.take()
            return result
        self.fail("expected a name, a constant or '('")
