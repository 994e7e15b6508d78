import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_tool(name, *args, cwd=None, signoff_dir=None):
    # SIGNOFF_DIR comes only from the test, never from the shell that runs it
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(ROOT / "tools" / name), *map(str, args)],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=60)
