"""Post step of benches/settle.sp: prints its settling figures as 'name = number'."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sunlay.characterisation import settling  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
path = folder / "settle.dat"
if not path.is_file():
    sys.exit(f"settle_post: {path} is missing")
try:
    times, (vmid, irep) = settling.read_wrdata(path.read_text(), 2)
    found = settling.figures(times, vmid, irep)
except settling.SettleError as error:
    sys.exit(f"settle_post: {error}")
for name, value in found.items():
    print(f"{name} = {value:.6g}")
