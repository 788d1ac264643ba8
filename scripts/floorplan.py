"""Plans the squaring-reciprocal stack from the built cells' LEF sizes and draws it and each row as PNG."""

import argparse
import re
import sys
from pathlib import Path

BAND_UM = 56.0  # loop_core's width, which every row must fit
GAP_UM = 1.0  # between two cells of the stack, side by side or one over the other
WELL_GAP_UM = 2.2  # NBL.d, between the NWells of two nets
WELLS = {"sr_pmos": "VDD", "sr_level_shift": "G2"}  # the NWell net of each row that has one
TRACK_PITCH_UM = 0.48
ARRAY = "loop_core"
ROWS = ["sr_cascodes", "sr_pmos", "sr_level_shift", "sr_drivers", "sr_bias", "sr_trim", "sr_dac", "sr_dac_low",
        "sr_resistors"]
MIM = "sr_mim"
NEXT_TO_ARRAY = ("sr_cascodes", "sr_drivers")  # the loop nodes' spines stay short
AREA_UM2 = 4000.0
STRETCH_UM2 = 2500.0


class PlanError(Exception):
    pass


def lef_size(path):
    """(width, height) in um from a LEF's SIZE line."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no LEF {path}")
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if len(found) != 1:
        raise PlanError(f"{path} has {len(found)} SIZE lines, one expected")
    try:
        width, height = (float(v) for v in found[0])
    except ValueError:
        raise PlanError(f"{path}: unread SIZE {found[0]}") from None
    if width <= 0 or height <= 0:
        raise PlanError(f"{path}: SIZE {width} BY {height} is empty")
    return width, height


def band_lines(path):
    """Band lines below each row, from the rows file that `panloop block` writes."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no rows file {path}")
    lines = {}
    for text in path.read_text().splitlines():
        if text.endswith("capacitors"):
            continue
        m = re.fullmatch(r"(\w+): (\d+) tracks, (\d+) in the band below", text)
        if not m:
            raise PlanError(f"{path}: unread line {text!r}")
        lines[m[1]] = int(m[3])
    return lines


def spacing(a, b, gap):
    """The gap between two cells: wider where both have an NWell and the nets differ."""
    wells = (WELLS.get(a), WELLS.get(b))
    return max(gap, WELL_GAP_UM) if None not in wells and wells[0] != wells[1] else gap


def bottom_left(cells, order, band, gap, first=()):
    """The cells of `first` side by side at the bottom, then each other cell in turn at the lowest
    place where it fits, leftmost among equals."""
    placed, x = [], 0.0
    for k, name in enumerate(first):
        if k:
            x += spacing(first[k - 1], name, gap)
        placed.append((name, x, 0.0) + tuple(cells[name]))
        x += cells[name][0]
        if x > band + 1e-9:
            raise PlanError(f"{', '.join(first)} do not fit side by side in the {band} um band")
    for name in (n for n in order if n not in first):
        width, height = cells[name]
        best = None
        for x in sorted({0.0} | {p[1] + p[3] + spacing(p[0], name, gap) for p in placed}):
            if x + width > band + 1e-9:
                continue
            near = [p for p in placed if p[1] < x + width + spacing(p[0], name, gap) - 1e-9
                    and x < p[1] + p[3] + spacing(p[0], name, gap) - 1e-9]
            y = max([p[2] + p[4] + spacing(p[0], name, gap) for p in near], default=0.0)
            if best is None or (y, x) < (best[1], best[0]):
                best = (x, y)
        placed.append((name, best[0], best[1], width, height))
    return placed, max(p[2] + p[4] for p in placed) if placed else 0.0


def pack(cells, band=BAND_UM, gap=GAP_UM, tries=2000, seed=24, first=()):
    """Bottom-left placement of the cells in the band, the lowest of a few sorted orders and of
    `tries` shuffles drawn from a fixed seed; returns [(name, x, y, width, height)] and the height."""
    import random

    for name, (width, _) in cells.items():
        if width > band:
            raise PlanError(f"{name} is {width} um wide, wider than the {band} um band")
    names = sorted(cells)
    orders = [sorted(names, key=lambda n: (-cells[n][1], -cells[n][0], n)),
              sorted(names, key=lambda n: (-cells[n][0], -cells[n][1], n)),
              sorted(names, key=lambda n: (-cells[n][0] * cells[n][1], n))]
    draw = random.Random(seed)
    for _ in range(tries):
        order = names[:]
        draw.shuffle(order)
        orders.append(order)
    best = None
    for order in orders:
        placed, height = bottom_left(cells, order, band, gap, first)
        if best is None or height < best[1] - 1e-9:
            best = (placed, height)
    return best


def plan(build):
    """The stack: loop_core at the bottom, the rows in shelves over it, the MIM over both."""
    build = Path(build)
    array = lef_size(build / ARRAY / f"{ARRAY}.lef")
    rows_dir = build / "squaring_reciprocal"
    lines = band_lines(rows_dir / "squaring_reciprocal.rows.txt")
    cells = {}
    for name in ROWS:
        width, height = lef_size(rows_dir / f"{name}.lef")
        if name not in lines:
            raise PlanError(f"{name} is not in the rows file")
        cells[name] = (width, height + lines[name] * TRACK_PITCH_UM)
    placed, rows_height = pack(cells, band=array[0], first=NEXT_TO_ARRAY)
    mim = lef_size(rows_dir / f"{MIM}.lef")
    height = array[1] + GAP_UM + rows_height
    if mim[0] > array[0] or mim[1] > height:
        raise PlanError(f"{MIM} ({mim[0]} x {mim[1]} um) does not fit over the stack ({array[0]} x {height} um)")
    stack = [(ARRAY, 0.0, 0.0) + array] + [(n, x, y + array[1] + GAP_UM, w, h) for n, x, y, w, h in placed]
    return {"stack": stack, "width": array[0], "height": height, "mim": mim, "lines": lines}


def report(result):
    width, height = result["width"], result["height"]
    area = width * height
    out = ["| cell | x, um | y, um | width, um | height, um | area, um2 |", "|---|---|---|---|---|---|"]
    for name, x, y, w, h in result["stack"]:
        out.append(f"| {name} | {x:.2f} | {y:.2f} | {w:.2f} | {h:.2f} | {w * h:.1f} |")
    out.append("")
    out.append(f"stack_width_um = {width:.2f}")
    out.append(f"stack_height_um = {height:.2f}")
    out.append(f"stack_area_um2 = {area:.1f}")
    out.append(f"cells_area_um2 = {sum(w * h for _, _, _, w, h in result['stack']):.1f}")
    out.append(f"band_lines = {sum(result['lines'].values())}")
    out.append(f"mim_um = {result['mim'][0]:.2f} x {result['mim'][1]:.2f}")
    out.append(f"margin_to_area_um2 = {AREA_UM2 - area:.1f}")
    out.append(f"margin_to_stretch_um2 = {STRETCH_UM2 - area:.1f}")
    return "\n".join(out) + "\n"


# PICTURES
def stack_gds(result, build, path):
    """One GDS holding every cell of the plan at its place, the MIM over the stack's centre."""
    import klayout.db as db

    build = Path(build)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stack")
    files = {ARRAY: build / ARRAY / f"{ARRAY}.gds"}
    files.update({n: build / "squaring_reciprocal" / f"{n}.gds" for n in ROWS + [MIM]})
    places = {name: (x, y) for name, x, y, _, _ in result["stack"]}
    mim = result["mim"]
    places[MIM] = ((result["width"] - mim[0]) / 2, (result["height"] - mim[1]) / 2)
    for name, file in files.items():
        if not file.is_file():
            raise PlanError(f"no GDS {file}")
        part = db.Layout()
        part.read(str(file))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        x, y = places[name]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--gds", help="write the planned stack as one GDS")
    parser.add_argument("--pictures", help="folder for the PNG of the stack and of each row")
    args = parser.parse_args(argv)
    try:
        result = plan(args.build)
        print(report(result), end="")
        if args.gds:
            stack_gds(result, args.build, args.gds)
        if args.pictures:
            sys.path.insert(0, str(Path(__file__).parent))
            import layout_picture

            folder = Path(args.pictures)
            folder.mkdir(parents=True, exist_ok=True)
            if not args.gds:
                raise PlanError("--pictures needs --gds for the stack")
            layout_picture.draw(args.gds, folder / "stack.png", 700, 800)
            for name in ROWS + [MIM]:
                layout_picture.draw(Path(args.build) / "squaring_reciprocal" / f"{name}.gds", folder / f"{name}.png",
                                    900, 300)
    except PlanError as e:
        print(f"floorplan: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
