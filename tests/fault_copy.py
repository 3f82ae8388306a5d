"""Planted faults as patches on a copy (specification 11).

A planted fault is a patch file under tests/faults/, never a switch in the product. Its test copies
the checkout (the files git tracks or would track: no build/, no .venv), applies the patch to the
copy with `git apply` (no fuzz: a patch whose context has changed does not apply, and the test
fails naming it), and runs the product's own steps in the copy (Planted.run), where they rebuild,
extract and simulate from the patched sources. The copy shares the checkout's .venv (a symlink:
the tools, nothing of zapla) and may be given generated files the patch cannot change
(Planted.share_build).

A patch's first lines, before its diff, say that it is a deliberate test bug, what it breaks and
which check must catch it (`header`). A run in the copy must import every Python file the patch
changes, or the patch applied to nothing the check reads and its test fails.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PY = ROOT / ".venv" / "bin" / "python"
LOADED = "ZAPLA-LOADED-MODULES "     # the marker line of the modules a run imported


class PatchError(AssertionError):
    """A planted fault that could not be planted or was not read: its test fails with this,
    naming the patch."""


def header(patch: Path) -> list[str]:
    """The lines before the diff; the first must call the patch a deliberate test bug."""
    lines = []
    for line in patch.read_text().splitlines():
        if line.startswith(("diff --git", "--- ")):
            break
        lines.append(line)
    if not lines or "deliberate test bug" not in lines[0].lower():
        raise PatchError(f"{patch.name}: its first line must say it is a deliberate test bug")
    return lines


def touched(patch: Path) -> list[str]:
    """The files the patch changes (the b/ side of each diff), in the patch's order."""
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


def checkout_copy(dest: Path) -> Path:
    """The checkout's files as the working tree has them (tracked and untracked, not ignored),
    copied to dest, which becomes a repository of its own (so that `git apply` works relative to
    it); dest/.venv links to the checkout's virtual environment."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, capture_output=True, check=True).stdout.decode().split("\0")
    dest.mkdir(parents=True, exist_ok=True)
    for f in filter(None, files):
        src = ROOT / f
        if not src.is_file():           # deleted in the working tree, not yet committed
            continue
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dest / f)
    (dest / ".venv").symlink_to(ROOT / ".venv")
    subprocess.run(["git", "init", "-q", str(dest)], check=True)
    return dest


def _python(root: Path, code: str, what: str) -> tuple[str, set[str]]:
    """Run Python `code` with root's zapla (PYTHONPATH=root, cwd=root) and the checkout's
    interpreter; return its stdout and the files under root that it imported."""
    guard = ("import atexit, json, pathlib, sys, zapla\n"
             f"_root = pathlib.Path({str(root.resolve())!r})\n"
             "assert pathlib.Path(zapla.__file__).resolve().is_relative_to(_root), zapla.__file__\n"
             "def _loaded():\n"
             "    fs = {str(pathlib.Path(m.__file__).resolve().relative_to(_root))\n"
             "          for m in list(sys.modules.values())\n"
             "          if getattr(m, '__file__', None)\n"
             "          and pathlib.Path(m.__file__).resolve().is_relative_to(_root)}\n"
             f"    print({LOADED!r} + json.dumps(sorted(fs)), flush=True)\n"
             "atexit.register(_loaded)\n")
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env["PYTHONPATH"] = str(root)
    p = subprocess.run([str(PY), "-c", guard + code], cwd=root, env=env, capture_output=True,
                       text=True)
    if p.returncode != 0:
        raise PatchError(f"{what} failed (exit {p.returncode}):\n{p.stdout[-2000:]}\n"
                         f"{p.stderr[-4000:]}")
    out, loaded = [], set()
    for line in p.stdout.splitlines():
        if line.startswith(LOADED):
            loaded = set(json.loads(line[len(LOADED):]))
        else:
            out.append(line)
    return "\n".join(out), loaded


def run_checkout(code: str, what: str) -> str:
    """Run Python `code` in the checkout itself (the unpatched product, for a reference run)."""
    return _python(ROOT, code, f"{what} in the checkout")[0]


def last_json(stdout: str):
    """The last line of a run's output, read as JSON (what the code printed as its verdict)."""
    lines = [l for l in stdout.splitlines() if l.strip()]
    if not lines:
        raise PatchError("the run printed no verdict")
    return json.loads(lines[-1])


class Planted:
    """A copy of the checkout in `dest` with the patch applied. Fails naming the patch when it is
    missing, lacks its header, changes no file, does not apply, or leaves a file as it was."""

    def __init__(self, patch: Path, dest: Path):
        self.patch, self.name = Path(patch), Path(patch).name
        if not self.patch.is_file():
            raise PatchError(f"{self.name}: no such patch")
        header(self.patch)
        self.files = touched(self.patch)
        if not self.files:
            raise PatchError(f"{self.name}: the patch changes no file")
        self.copy = checkout_copy(Path(dest))
        before = {f: (self.copy / f).read_bytes() for f in self.files if (self.copy / f).is_file()}
        p = subprocess.run(["git", "apply", "--verbose", str(self.patch.resolve())], cwd=self.copy,
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise PatchError(f"{self.name} does not apply to this checkout (the product changed "
                             f"under it: rewrite the patch):\n{p.stderr.strip()}")
        same = [f for f in self.files if before.get(f) == (self.copy / f).read_bytes()]
        if same:
            raise PatchError(f"{self.name}: applied, but {', '.join(same)} did not change")

    def share_build(self, *paths: str) -> None:
        """Copy generated files (relative to build/) from the checkout's build/ into the copy's:
        only what the patch cannot change, so that the copy need not rebuild it."""
        for rel in paths:
            src = ROOT / "build" / rel
            if not src.exists():
                raise PatchError(f"{self.name}: build/{rel} missing in the checkout (run its make "
                                 f"step first)")
            dst = self.copy / "build" / rel
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst)

    def run(self, code: str, what: str) -> str:
        """Run Python `code` in the copy; its stdout. The run must have imported every Python
        file the patch changes: else the patch applied to nothing this check reads."""
        out, loaded = _python(self.copy, code, f"{what} in the copy patched by {self.name}")
        unread = [f for f in self.files if f.endswith(".py") and f not in loaded]
        if unread:
            raise PatchError(f"{self.name} changes {', '.join(unread)}, which {what} did not "
                             f"import: the patch applies to nothing this check reads")
        return out
