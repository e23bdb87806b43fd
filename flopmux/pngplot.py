"""A small line-plot PNG writer (no plotting package): numpy canvas, zlib-compressed PNG, tick values in a
3x5 digit font; labels and the colour legend belong in the text next to the picture (returned by line_plot)."""
from __future__ import annotations
import math
import struct
import zlib
from pathlib import Path
import numpy as np

COLOURS = {"blue": (31, 119, 180), "orange": (255, 127, 14), "green": (44, 160, 44), "red": (214, 39, 40),
           "purple": (148, 103, 189), "brown": (140, 86, 75), "grey": (127, 127, 127)}
_FONT = {"0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
         "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
         "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000"}


def write_png(img, path):
    h, w, _ = img.shape
    raw = b"".join(b"\x00" + img[y].astype(np.uint8).tobytes() for y in range(h))
    chunk = lambda tag, data: (struct.pack(">I", len(data)) + tag + data +
                               struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF))
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0)) +
                           chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def _text(img, x, y, s, scale=2, col=(0, 0, 0)):
    for ch in s:
        bits = _FONT.get(ch)
        if bits:
            for n, b in enumerate(bits):
                if b == "1":
                    r, c = divmod(n, 3)
                    img[y + r * scale:y + (r + 1) * scale, x + c * scale:x + (c + 1) * scale] = col
        x += 4 * scale


def _line(img, x0, y0, x1, y1, col, width=2):
    n = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for t in np.linspace(0, 1, n):
        x, y = int(round(x0 + t * (x1 - x0))), int(round(y0 + t * (y1 - y0)))
        img[max(0, y - width // 2):y + width // 2 + 1, max(0, x - width // 2):x + width // 2 + 1] = col


def line_plot(series, path, xlog=False, width=640, height=400, **_labels):
    """series {name: [(x, y)]}; writes the PNG; returns {name: colour name}."""
    img = np.full((height, width, 3), 255, dtype=np.uint8)
    L, R, T, B = 70, 20, 20, 40
    fx = (lambda x: math.log10(x)) if xlog else (lambda x: x)
    xs = [fx(x) for pts in series.values() for x, _ in pts]
    ys = [y for pts in series.values() for _, y in pts]
    x0, x1 = min(xs), max(xs)
    y0, y1 = 0.0, max(ys) * 1.1
    px = lambda x: L + (fx(x) - x0) / (x1 - x0 or 1) * (width - L - R)
    py = lambda y: height - B - (y - y0) / (y1 - y0 or 1) * (height - T - B)
    _line(img, L, T, L, height - B, (0, 0, 0), 1)
    _line(img, L, height - B, width - R, height - B, (0, 0, 0), 1)
    for k in range(6):                                             # y ticks
        y = y0 + (y1 - y0) * k / 5
        _line(img, L - 5, py(y), L, py(y), (0, 0, 0), 1)
        _text(img, 4, int(py(y)) - 5, f"{y:.2f}")
    for x, _ in next(iter(series.values())):                       # x ticks at the first series' points
        _line(img, px(x), height - B, px(x), height - B + 5, (0, 0, 0), 1)
        _text(img, int(px(x)) - 12, height - B + 10, f"{x:.2f}")
    legend = {}
    for (name, pts), (cn, col) in zip(series.items(), COLOURS.items()):
        legend[name] = cn
        for (a, b), (c, d) in zip(pts, pts[1:]):
            _line(img, px(a), py(b), px(c), py(d), col)
    write_png(img, path)
    return legend
