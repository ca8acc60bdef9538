"""Write OUTDIR/CELL.gds for each cell named: python3 layout/draw.py OUTDIR CELL..."""

import importlib
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: draw.py OUTDIR CELL...")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:]:
        if not (Path(__file__).resolve().parent / f"{name}.py").is_file() or name in ("devices", "draw", "render"):
            sys.exit(f"draw.py: no layout script for cell {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        importlib.import_module(name).draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main()
