# ==============================================================================
# check_fake_signoff.py          stand-in for signoff in the check tests
# ==============================================================================

import json
import os
import sys
from pathlib import Path

arguments = sys.argv[1:]
with open(os.environ["CHECK_CALLS"], "a") as calls:
    calls.write(json.dumps(arguments) + "\n")

command = arguments[0]
samples = int(arguments[arguments.index("--samples") + 1]) if "--samples" in arguments else 0
kind    = "mc" if samples else command

# Sample runs as signoff sim leaves them, one folder each
if samples:
    out = Path(arguments[arguments.index("--out") + 1])
    for index, value in enumerate(os.environ.get("CHECK_V1P0", "").split(","), start=1):
        if value:
            folder = out / "spec" / "dcop" / f"tt_sample_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(f"No. of Data Rows : 1\nidd_ua = 2.65\nv1p0 = {value}\n")

output = os.environ.get(f"CHECK_{kind.upper()}_OUTPUT")
if output:
    print(Path(output).read_text(), end="")
sys.exit(int(os.environ.get(f"CHECK_{kind.upper()}_STATUS", "0")))
