import re
from pathlib import Path

from pasizer import PasizerError

BASE_UNIT_UM = 0.01


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PasizerError(f"Magic cell {path} does not exist") from None
    if not lines or lines[0] != "magic":
        raise PasizerError(f"{path} is not a Magic cell")

    unit = BASE_UNIT_UM
    layer = None
    rects = {}
    labels = {}
    fixed = None
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            unit = BASE_UNIT_UM * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in (None, "labels", "properties"):
            x1, y1, x2, y2 = (int(word) * unit for word in words[1:5])
            rects.setdefault(layer, []).append((x1, y1, x2, y2))
        elif words[0] == "rlabel":
            x1, y1, x2, y2 = (int(word) * unit for word in words[2:6])
            labels[words[-1]] = (words[1], (x1 + x2) / 2, (y1 + y2) / 2)
        elif words[:2] == ["string", "FIXED_BBOX"]:
            fixed = tuple(int(word) * unit for word in words[2:6])
    if fixed is None:
        raise PasizerError(f"{path} has no FIXED_BBOX; it was not drawn by a kit generator")
    drawn = [rect for name, group in rects.items() if name not in ("checkpaint", "error_s", "error_p", "error_ps") for rect in group]
    bbox = (min(r[0] for r in drawn), min(r[1] for r in drawn), max(r[2] for r in drawn), max(r[3] for r in drawn))
    return {"rects": rects, "labels": labels, "fixed": fixed, "bbox": bbox}


def merge(rects):
    """Group touching rectangles and return each group's bounding box."""
    boxes = [list(rect) for rect in rects]
    changed = True
    while changed:
        changed = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                if a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9:
                    boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[j]
                    changed = True
                    break
            if changed:
                break
    return [tuple(box) for box in boxes]


def child_name(text, instance):
    match = re.search(rf"^DEVICE {re.escape(instance)} (\S+)$", text, re.MULTILINE)
    if not match:
        raise PasizerError(f"Magic did not report the cell drawn for {instance}")
    return match.group(1)
