"""Manhattan regions on an integer grid (nm): union, difference, rectangles.

A region is given as a list of polygons, each a list of (x, y) integer points
with only horizontal and vertical edges. It is cut into horizontal bands at
every distinct y; inside a band, each polygon covers the x-intervals found
by the even-odd rule on its vertical edges; the region is the union over
polygons. Bands with the same interval are then joined upwards into
rectangles. A non-Manhattan edge raises RegionError.
"""
from __future__ import annotations

from typing import Iterable, Sequence

Point = tuple[int, int]
Poly = Sequence[Point]
Rect = tuple[int, int, int, int]          # x1, y1, x2, y2 with x1 < x2, y1 < y2


class RegionError(ValueError):
    pass


def rect_poly(r: Rect) -> list[Point]:
    x1, y1, x2, y2 = r
    return [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]


def _edges(poly: Poly):
    n = len(poly)
    if n < 4:
        raise RegionError(f"polygon with {n} points")
    for i in range(n):
        a, b = poly[i], poly[(i + 1) % n]
        if a[0] != b[0] and a[1] != b[1]:
            raise RegionError(f"non-Manhattan edge {a} -> {b}")
        yield a, b


def _merge(iv: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """Union of intervals, sorted; touching intervals are joined."""
    out: list[list[int]] = []
    for a, b in sorted(iv):
        if b <= a:
            continue
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, b) for a, b in out]


def _subtract_iv(a: list[tuple[int, int]], b: list[tuple[int, int]]):
    out = []
    for x1, x2 in a:
        segs = [(x1, x2)]
        for c1, c2 in b:
            nxt = []
            for s1, s2 in segs:
                if c2 <= s1 or c1 >= s2:
                    nxt.append((s1, s2))
                    continue
                if c1 > s1:
                    nxt.append((s1, c1))
                if c2 < s2:
                    nxt.append((c2, s2))
            segs = nxt
        out.extend(segs)
    return _merge(out)


def _intersect_iv(a, b):
    out = []
    for x1, x2 in a:
        for c1, c2 in b:
            lo, hi = max(x1, c1), min(x2, c2)
            if hi > lo:
                out.append((lo, hi))
    return _merge(out)


class Region:
    """A union of Manhattan polygons, stored as its polygons."""

    def __init__(self, polys: Iterable[Poly] = ()):
        self.polys = [[(int(x), int(y)) for x, y in p] for p in polys]
        self._vert = []
        for p in self.polys:
            v = [(a[0], min(a[1], b[1]), max(a[1], b[1]))
                 for a, b in _edges(p) if a[0] == b[0] and a[1] != b[1]]
            self._vert.append(v)

    @classmethod
    def from_rects(cls, rects: Iterable[Rect]) -> "Region":
        return cls(rect_poly(r) for r in rects)

    def ys(self) -> set[int]:
        return {y for p in self.polys for _, y in p}

    def intervals(self, y0: int, y1: int) -> list[tuple[int, int]]:
        """x-intervals covered in the band y0 < y < y1 (no breakpoint inside)."""
        ym2 = y0 + y1                              # 2 * mid-y, stays integer
        iv = []
        for v in self._vert:
            xs = sorted(x for x, a, b in v if 2 * a < ym2 < 2 * b)
            if len(xs) % 2:
                raise RegionError("open polygon (odd crossing count)")
            iv.extend(zip(xs[0::2], xs[1::2]))
        return _merge(iv)

    def is_empty(self) -> bool:
        return not self.rects()

    def rects(self) -> list[Rect]:
        return _bands_to_rects(_bands(self, None, "self"))

    def minus(self, other: "Region") -> "Region":
        return Region.from_rects(_bands_to_rects(_bands(self, other, "minus")))

    def union(self, other: "Region") -> "Region":
        return Region(self.polys + other.polys)

    def intersect(self, other: "Region") -> "Region":
        return Region.from_rects(_bands_to_rects(_bands(self, other, "and")))

    def same_as(self, other: "Region") -> bool:
        return self.minus(other).is_empty() and other.minus(self).is_empty()

    def covers(self, r: Rect) -> bool:
        return Region.from_rects([r]).minus(self).is_empty()

    def contains_point(self, x: int, y: int) -> bool:
        """Point inside or on the boundary."""
        return any(x1 <= x <= x2 and y1 <= y <= y2 for x1, y1, x2, y2 in self.rects())

    def area(self) -> int:
        return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in self.rects())


def _bands(a: Region, b: Region | None, op: str):
    ys = sorted(a.ys() | (b.ys() if b is not None else set()))
    out = []
    for y0, y1 in zip(ys, ys[1:]):
        iv = a.intervals(y0, y1)
        if op == "minus":
            iv = _subtract_iv(iv, b.intervals(y0, y1))
        elif op == "and":
            iv = _intersect_iv(iv, b.intervals(y0, y1))
        out.append((y0, y1, iv))
    return out


def _bands_to_rects(bands) -> list[Rect]:
    done: list[Rect] = []
    open_: dict[tuple[int, int], list[int]] = {}      # (x1, x2) -> [y1, y2]
    for y0, y1, iv in bands:
        nxt = {}
        for seg in iv:
            cur = open_.pop(seg, None)
            if cur is not None and cur[1] == y0:
                cur[1] = y1
                nxt[seg] = cur
            else:
                if cur is not None:
                    done.append((seg[0], cur[0], seg[1], cur[1]))
                nxt[seg] = [y0, y1]
        for seg, (a, b) in open_.items():
            done.append((seg[0], a, seg[1], b))
        open_ = nxt
    for seg, (a, b) in open_.items():
        done.append((seg[0], a, seg[1], b))
    return sorted(done, key=lambda r: (r[1], r[0], r[3], r[2]))


def components(rects: Sequence[Rect]) -> list[list[Rect]]:
    """Groups of rectangles that overlap or share an edge of positive length."""
    n = len(rects)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(n):
        for j in range(i + 1, n):
            a, b = rects[i], rects[j]
            ox = min(a[2], b[2]) - max(a[0], b[0])
            oy = min(a[3], b[3]) - max(a[1], b[1])
            if ox >= 0 and oy >= 0 and (ox > 0 or oy > 0):
                parent[find(i)] = find(j)
    groups: dict[int, list[Rect]] = {}
    for i in range(n):
        groups.setdefault(find(i), []).append(rects[i])
    return list(groups.values())
