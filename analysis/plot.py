import struct
import zlib

import numpy as np

WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
GREY = (215, 215, 215)
COLOURS = [(31, 90, 180), (200, 60, 40)]
SCALE = 2           # pixels per font dot
MARGIN = (70, 20, 30, 40)   # left, right, top, bottom

# 3 x 5 dots a character, rows from the top
FONT = {
    "0": "111 101 101 101 111", "1": "010 110 010 010 111", "2": "111 001 111 100 111",
    "3": "111 001 111 001 111", "4": "101 101 111 001 001", "5": "111 100 111 001 111",
    "6": "111 100 111 101 111", "7": "111 001 010 010 010", "8": "111 101 111 101 111",
    "9": "111 101 111 001 111", "-": "000 000 111 000 000", "+": "000 010 111 010 000",
    ".": "000 000 000 000 010", " ": "000 000 000 000 000", "/": "001 001 010 100 100",
    "%": "101 001 010 100 101", "(": "010 100 100 100 010", ")": "010 001 001 001 010",
    "A": "010 101 111 101 101", "B": "110 101 110 101 110", "C": "011 100 100 100 011",
    "D": "110 101 101 101 110", "E": "111 100 110 100 111", "F": "111 100 110 100 100",
    "G": "011 100 101 101 011", "H": "101 101 111 101 101", "I": "111 010 010 010 111",
    "J": "001 001 001 101 010", "K": "101 101 110 101 101", "L": "100 100 100 100 111",
    "M": "101 111 111 101 101", "N": "110 101 101 101 101", "O": "010 101 101 101 010",
    "P": "110 101 110 100 100", "Q": "010 101 101 110 011", "R": "110 101 110 101 101",
    "S": "011 100 010 001 110", "T": "111 010 010 010 010", "U": "101 101 101 101 111",
    "V": "101 101 101 101 010", "W": "101 101 111 111 101", "X": "101 101 010 101 101",
    "Y": "101 101 010 010 010", "Z": "111 001 010 100 111",
}


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, colour):
        height, width, _ = self.pixels.shape
        x, y = np.asarray(x, dtype=int), np.asarray(y, dtype=int)
        inside = (x >= 0) & (x < width) & (y >= 0) & (y < height)
        self.pixels[y[inside], x[inside]] = colour

    def line(self, x0, y0, x1, y1, colour):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        self.dot(np.rint(np.linspace(x0, x1, steps)), np.rint(np.linspace(y0, y1, steps)), colour)

    def text(self, x, y, words, colour=BLACK):
        for index, character in enumerate(words.upper()):
            rows = FONT.get(character, FONT[" "]).split()
            for row, bits in enumerate(rows):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        left = x + (index * 4 + column) * SCALE
                        top = y + row * SCALE
                        for dx in range(SCALE):
                            for dy in range(SCALE):
                                self.dot([left + dx], [top + dy], colour)

    # A note goes into a tEXt chunk under the keyword Comment.
    def png(self, note=""):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        text = chunk(b"tEXt", b"Comment\x00" + note.encode("latin-1")) if note else b""
        return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + text + chunk(b"IDAT", zlib.compress(raw, 9)) \
            + chunk(b"IEND", b"")


def text_width(words):
    return len(words) * 4 * SCALE


# One panel: series of (x, y) drawn as lines, with a frame, a zero line
# when it lies inside, and the ends of both axes written at the corners
def panel(canvas, box, series, title, x_label, y_range):
    left, top, right, bottom = box
    x_low = min(float(np.min(x)) for x, _ in series)
    x_high = max(float(np.max(x)) for x, _ in series)
    y_low, y_high = y_range

    def to_pixel(x, y):
        column = left + (np.asarray(x, dtype=float) - x_low) / (x_high - x_low) * (right - left)
        row = bottom - (np.clip(np.asarray(y, dtype=float), y_low, y_high) - y_low) / (y_high - y_low) * (bottom - top)
        return column, row

    for fraction in (0.25, 0.5, 0.75):
        row = bottom - fraction * (bottom - top)
        canvas.line(left, row, right, row, GREY)
    if y_low < 0 < y_high:
        _, row = to_pixel(x_low, 0.0)
        canvas.line(left, float(row), right, float(row), GREY)
    for colour, (x, y) in zip(COLOURS, series):
        columns, rows = to_pixel(x, y)
        for index in range(len(columns) - 1):
            canvas.line(columns[index], rows[index], columns[index + 1], rows[index + 1], colour)
    for x0, y0, x1, y1 in ((left, top, right, top), (left, bottom, right, bottom),
                           (left, top, left, bottom), (right, top, right, bottom)):
        canvas.line(x0, y0, x1, y1, BLACK)

    canvas.text(left, top - 8 * SCALE, title)
    canvas.text(left - text_width(f"{y_high:g}") - 4, top, f"{y_high:g}")
    canvas.text(left - text_width(f"{y_low:g}") - 4, bottom - 5 * SCALE, f"{y_low:g}")
    canvas.text(left, bottom + 4, f"{x_low:g}")
    canvas.text(right - text_width(f"{x_high:g}"), bottom + 4, f"{x_high:g}")
    canvas.text((left + right - text_width(x_label)) // 2, bottom + 4, x_label)


# Panels stacked top to bottom, each (series, title, x label, y range)
def write(path, panels, width=900, panel_height=300, note=""):
    canvas = Canvas(width, panel_height * len(panels))
    left_margin, right_margin, top_margin, bottom_margin = MARGIN
    for index, (series, title, x_label, y_range) in enumerate(panels):
        offset = index * panel_height
        box = (left_margin, offset + top_margin, width - right_margin, offset + panel_height - bottom_margin)
        panel(canvas, box, series, title, x_label, y_range)
    with open(path, "wb") as output:
        output.write(canvas.png(note))
