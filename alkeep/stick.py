"""Stick files: parse our grid-based cell description (docs/stick-format.md).

The parser checks syntax and grid membership only; geometry is made in layout.py
from the template data.
"""
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SourceError

DIFF_KINDS = ("n", "p", "ntap", "ptap")
PIN_LAYERS = ("li", "m1", "m2")


@dataclass
class Item:
    kind: str            # keyword: diff, poly, pcon, dcon, li, mcon, m1, via1, m2, rect, pin, island, well
    line: int
    points: list = field(default_factory=list)   # [(column, track)]
    span: tuple = ()     # (c1, c2) columns for diff/island; (t1, t2) tracks for dcon
    tracks: tuple = ()   # (t1, t2) for diff/island
    args: dict = field(default_factory=dict)


@dataclass
class Stick:
    path: Path
    name: str
    width: int           # in sites
    items: list
    rowwell: str = "full"  # row n-well: full (the template's), top (a strip under VPWR only, for a
                           # cell of DTPMOS islands), none (no row well; docs/template.md)

    def of(self, kind):
        return [i for i in self.items if i.kind == kind]


def parse(path, params=None) -> Stick:
    """Parse a stick file; `params` (a variant's parameters) select guarded lines."""
    path = Path(path)
    params = {k: str(v) for k, v in (params or {}).items()}
    try:
        text = path.read_text()
    except OSError as exc:
        raise SourceError(path, 0, f"cannot read stick file: {exc.strerror}") from None
    name = width = None
    rowwell = "full"
    items = []
    for lineno, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        err = lambda msg: SourceError(path, lineno, msg)  # noqa: E731
        if words[0].startswith("?"):
            if not _guard_holds(words[0], params, err):
                continue
            words = words[1:]
            if not words:
                raise err("a guard needs a statement after it")
        key, rest = words[0], words[1:]
        if key == "cell":
            _count(rest, 1, key, err)
            name = rest[0]
        elif key == "width":
            _count(rest, 1, key, err)
            width = _int(rest[0], "width", err)
            if width < 1:
                raise err("width must be at least 1 site")
        elif key == "rowwell":
            if len(rest) != 1 or rest[0] not in ("none", "top"):
                raise err("rowwell takes: top or none")
            rowwell = rest[0]
        elif key in ("diff", "island", "well"):
            items.append(_region(key, rest, lineno, err))
        elif key in ("poly", "li", "m1", "m2"):
            pts, opts = _path(rest, err, key)
            items.append(Item(key, lineno, points=pts, args=opts))
        elif key in ("pcon", "mcon", "via1"):
            _count(rest, 1, key, err)
            items.append(Item(key, lineno, points=[_point(rest[0], err)]))
        elif key == "dcon":
            _count(rest, 2, key, err)
            span = _range(rest[1], _track, err)
            if (span[1] - span[0]) != int(span[1] - span[0]):
                raise err(f"dcon range {rest[1]} must span whole tracks (one contact per track)")
            items.append(Item(key, lineno, points=[(_column(rest[0], err), None)], span=span))
        elif key == "rect":
            if len(rest) != 3 or rest[0] not in PIN_LAYERS:
                raise err("rect takes: li|m1|m2 C1:C2 T1:T2")
            items.append(Item(key, lineno, span=_range(rest[1], _column, err),
                              tracks=_range(rest[2], _track, err), args={"layer": rest[0]}))
        elif key == "pin":
            if len(rest) not in (2, 3):
                raise err("pin takes: NAME C,T [li|m1|m2]")
            layer = rest[2] if len(rest) == 3 else "li"
            if layer not in PIN_LAYERS:
                raise err(f"pin layer '{layer}' is not one of {', '.join(PIN_LAYERS)}")
            items.append(Item(key, lineno, points=[_point(rest[1], err)],
                              args={"name": rest[0], "layer": layer}))
        else:
            raise err(f"unknown keyword '{key}'")
    if name is None:
        raise SourceError(path, 1, "missing 'cell NAME' line")
    if width is None:
        raise SourceError(path, 1, "missing 'width N' line")
    stick = Stick(path, name, width, items, rowwell)
    _check_bounds(stick)
    return stick


def _guard_holds(word, params, err):
    """`?key=v1,v2`: the line applies when the variant's parameter `key` is one of the values."""
    if "=" not in word or word.count("=") != 1:
        raise err(f"guard '{word}' is not ?KEY=VALUE[,VALUE...]")
    key, values = word[1:].split("=")
    if key not in params:
        raise err(f"guard names parameter '{key}', which this cell's variants do not set "
                  f"({', '.join(sorted(params)) or 'no parameters'})")
    return params[key] in values.split(",")


def _region(key, rest, lineno, err):
    if key == "diff":
        if len(rest) < 3:
            raise err("diff takes: n|p|ntap|ptap C1:C2 T1:T2 [hvt]")
        kind, rest = rest[0], rest[1:]
        if kind not in DIFF_KINDS:
            raise err(f"diff kind '{kind}' is not one of {', '.join(DIFF_KINDS)}")
        flags = rest[2:]
        for flag in flags:
            if flag != "hvt" or kind != "p":
                raise err(f"unexpected '{flag}' (only 'hvt' on a p diff)")
        args = {"type": kind, "hvt": bool(flags)}
    elif key == "well":
        if len(rest) not in (1, 2) or rest[1:] not in ([], ["full"]):
            raise err("well takes: C1:C2 [full]")
        return Item(key, lineno, span=_range(rest[0], _column, err), args={"full": rest[1:] == ["full"]})
    else:
        if len(rest) != 3:
            raise err("island takes: C1:C2 T1:T2|fit NET")
        args = {"net": rest[2]}
        if rest[1] == "fit":   # lower and upper edge: its diffusions grown by their nwell enclosure
            return Item(key, lineno, span=_range(rest[0], _column, err), tracks=(), args={**args, "fit": True})
    span = _range(rest[0], _column, err)
    # diffusion edges may lie on quarter tracks (0.085 um): a W of 1.25 tracks is 0.425, the
    # narrowest transistor above difftap.2 (0.42), where a half-track W jumps from 0.34 to 0.51
    tracks = _range(rest[1], _quarter_track, err)
    return Item(key, lineno, span=span, tracks=tracks, args=args)


def _path(words, err, key):
    pts, opts = [], {}
    for word in words:
        if "=" in word:
            k, v = word.split("=", 1)
            if k != "w":
                raise err(f"unknown option '{k}' (only w=WIDTH)")
            opts["w"] = _float(v, "w", err)
        else:
            pts.append(_point(word, err))
    if len(pts) < 2:
        raise err(f"{key} needs at least two points C,T C,T")
    for (c1, t1), (c2, t2) in zip(pts, pts[1:]):
        if c1 != c2 and t1 != t2:
            raise err(f"{key} segment {c1},{t1} -> {c2},{t2} is diagonal; paths are Manhattan")
    return pts, opts


def _point(word, err):
    parts = word.split(",")
    if len(parts) != 2:
        raise err(f"'{word}' is not a point C,T")
    return _column(parts[0], err), _track(parts[1], err)


def _range(word, conv, err):
    parts = word.split(":")
    if len(parts) != 2:
        raise err(f"'{word}' is not a range A:B")
    lo, hi = conv(parts[0], err), conv(parts[1], err)
    if hi < lo:
        raise err(f"range '{word}' runs backwards")
    return lo, hi


def _column(word, err):
    return _int(word, "column", err)


def _track(word, err):
    value = _float(word, "track", err)
    if abs(value * 2 - round(value * 2)) > 1e-9:
        raise err(f"track '{word}' is off the half-track grid")
    return value


def _quarter_track(word, err):
    value = _float(word, "track", err)
    if abs(value * 4 - round(value * 4)) > 1e-9:
        raise err(f"track '{word}' is off the quarter-track grid")
    return value


def _int(word, what, err):
    try:
        return int(word)
    except ValueError:
        raise err(f"{what} '{word}' is not an integer") from None


def _float(word, what, err):
    try:
        return float(word)
    except ValueError:
        raise err(f"{what} '{word}' is not a number") from None


def _count(rest, n, key, err):
    if len(rest) != n:
        raise err(f"'{key}' takes {n} value{'s' if n > 1 else ''}, got {len(rest)}")


def _check_bounds(stick):
    """Every grid point must lie inside the cell: columns 0..2*width, tracks 0..12."""
    from .rules import load
    rules = load()
    max_col = stick.width * round(rules.site_width / rules.column_pitch)
    max_track = rules.template["tracks"]["count"]
    for item in stick.items:
        cols = [p[0] for p in item.points] + list(item.span if item.kind != "dcon" else ())
        tracks = [p[1] for p in item.points if p[1] is not None] + list(item.tracks)
        if item.kind == "dcon":
            tracks += list(item.span)
        for c in cols:
            if not 0 <= c <= max_col:
                raise SourceError(stick.path, item.line, f"column {c} outside the cell (0..{max_col})")
        for t in tracks:
            if not 0 <= t <= max_track:
                raise SourceError(stick.path, item.line, f"track {t} outside the row (0..{max_track})")
