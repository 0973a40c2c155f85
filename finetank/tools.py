"""The external tools the flow calls, the versions it needs, and the Debian packages that provide them.

Each row of TOOLS is data: the name the flow calls, the command that prints its version, the regex
that reads the version from that output (group 1; no group: the tool need only run and print the
match), the rule (``== 45``: that major version; ``>= 8.3``: that or newer; ``""``: any) and the
Debian package that installs it (None: Debian has none that fits; ``hint`` says what to do).

``python3 -m finetank.tools [--install]`` checks every row and exits 1 naming each tool that is
missing or at a wrong version (the version found and the one needed). With ``--install`` it
installs the Debian packages of the tools that failed (``apt-get update`` then ``apt-get install
-y``, only when one failed and Debian has its package) and checks again. Standard library only: it
runs with the system python3 before the project's venv exists (.ci/run).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass


@dataclass(frozen=True)
class Tool:
    name: str                    # as the flow calls it
    command: tuple               # prints the version; command[0] is looked up on PATH
    regex: str                   # group 1 is the version (no group: the output must match)
    rule: str                    # "== N", ">= N.M" or "" (any version)
    package: str | None          # the Debian package that installs it
    used_by: str                 # where the flow calls it
    names: tuple = ()            # other names the tool is installed as (first found is used)
    env: str | None = None       # the variable naming the executable; unset: not checked
    hint: str = ""               # what to do when no Debian package fits


TOOLS = (
    Tool("python3", ("python3", "--version"), r"Python (\d+\.\d+(?:\.\d+)?)", ">= 3.11", "python3",
         "make venv, this check"),
    Tool("venv", ("python3", "-c", "import ensurepip, venv; print('venv ok')"), r"venv ok", "",
         "python3-venv", "make venv (python3 -m venv)"),
    Tool("make", ("make", "--version"), r"GNU Make (\d+\.\d+(?:\.\d+)?)", "", "make", "the Makefile"),
    Tool("git", ("git", "--version"), r"git version (\d+\.\d+(?:\.\d+)?)", "", "git",
         "finetank/datasheet.py (the commit a datasheet names)"),
    Tool("ngspice", ("ngspice", "-v"), r"ngspice-(\d+(?:\.\d+)?)", "== 45", None,
         "finetank/sim.py (every bench)",
         hint="Debian 13's ngspice package is 44.2, too old: install ngspice 45 from its source release"),
    Tool("magic", ("magic", "--version"), r"^(\d+\.\d+(?:\.\d+)?)", ">= 8.3", None,
         "finetank/layout (draw, extract, DRC)",
         hint="Debian 13 has no magic package: install Magic 8.3 from its source release"),
    Tool("netgen", ("netgen", "-batch", "quit"), r"Netgen (\d+\.\d+(?:\.\d+)?)", ">= 1.5", "netgen-lvs",
         "finetank/layout/flow.py (LVS)", names=("netgen", "netgen-lvs")),
    Tool("klayout", ("klayout", "-v"), r"KLayout (\d+\.\d+(?:\.\d+)?)", ">= 0.28", "klayout",
         "finetank/layout/flow.py (DRC, layout picture)"),
    Tool("openvaf", ("openvaf", "--version"), r"OpenVAF", "", None,
         "a block's Verilog-A view (compiled for ngspice)",
         hint="Debian 13 has no openvaf package: install OpenVAF-reloaded from its release"),
    Tool("$PYTHON_EXE", ("$PYTHON_EXE", "-c", "import klayout, klayout.lay; print('klayout', klayout.__version__)"),
         r"klayout (\d+\.\d+(?:\.\d+)?)", ">= 0.28", None,
         "finetank/layout/flow.py (layout picture; unset: klayout -zz draws it)", env="PYTHON_EXE",
         hint="point $PYTHON_EXE at a python with the klayout module, or unset it"),
)


def by_name(name: str, tools=TOOLS) -> Tool:
    return next(t for t in tools if t.name == name)


def exe(name: str, which=shutil.which) -> str:
    """The executable the flow runs for a tool: the first of its names on PATH (Debian installs
    netgen as netgen-lvs); the name itself when none is found (the call then fails naming it)."""
    t = by_name(name)
    return next((n for n in t.names if which(n)), name)


def need_text(rule: str) -> str:
    """'== 45' -> 'version 45'; '>= 8.3' -> 'version 8.3 or newer'; '' -> 'any version'."""
    if not rule:
        return "any version"
    op, need = rule.split()
    return f"version {need}" + (" or newer" if op == ">=" else "")


def version_ok(found: tuple, rule: str) -> bool:
    """found (ints) against a rule: '== 45' (the same leading numbers), '>= 8.3' (that or newer)."""
    if not rule:
        return True
    op, need = rule.split()
    need = tuple(int(x) for x in need.split("."))
    if op == "==":
        return found[:len(need)] == need
    if op == ">=":
        return found >= need
    raise ValueError(f"unknown version rule {rule!r}")


@dataclass(frozen=True)
class Result:
    tool: Tool
    ok: bool
    missing: bool
    message: str


def _run(argv: list) -> tuple:
    """(exit code, stdout + stderr) of a version command; (None, why) when it could not run or hung."""
    try:
        p = subprocess.run(argv, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as e:
        return None, f"did not run: {e}"
    return p.returncode, p.stdout + p.stderr


def _apt(argv: list) -> int | None:
    """Run an apt-get command, its output shown; its exit code (None: it could not run or hung)."""
    env = dict(os.environ, DEBIAN_FRONTEND="noninteractive")
    try:
        return subprocess.run(argv, stdin=subprocess.DEVNULL, env=env, timeout=1800).returncode
    except (OSError, subprocess.TimeoutExpired) as e:
        print(f"tools: {argv[0]} did not run: {e}", flush=True)
        return None


def check(tool: Tool, which=shutil.which, run=_run, environ=os.environ) -> Result | None:
    """One tool: found, runs, prints its version, and the version meets the rule. None when the
    tool is named by a variable that is not set (the flow does without it)."""
    def bad(msg, missing=False):
        hint = f"; {tool.hint}" if tool.hint else ""
        return Result(tool, False, missing, f"{tool.name}: {msg} (used by {tool.used_by}){hint}")

    argv = list(tool.command)
    if tool.env:
        if not environ.get(tool.env):
            return None
        argv[0] = environ[tool.env]
    names = tool.names or (argv[0],)
    path = next(filter(None, map(which, names)), None)
    if path is None:
        return bad(f"not found on PATH (looked for {', '.join(names)})", missing=True)
    argv[0] = path
    rc, out = run(argv)
    m = re.search(tool.regex, out, re.M)
    need = f"needs {need_text(tool.rule)}"
    if rc is None or m is None:
        first = out.strip().splitlines()[0] if out.strip() else "nothing"
        return bad(f"`{' '.join(tool.command)}` printed no version matching {tool.regex!r} "
                   f"(exit {rc}, first line: {first!r}); {need}")
    if m.groups():
        text = m.group(1)
        if not version_ok(tuple(int(x) for x in text.split(".")), tool.rule):
            return bad(f"version {text} found ({path}), {need}")
        return Result(tool, True, False, f"{tool.name}: {text} ({path})")
    return Result(tool, True, False, f"{tool.name}: {m.group(0)} ({path})")


def check_all(tools=TOOLS, which=shutil.which, run=_run, environ=os.environ) -> list:
    return [r for r in (check(t, which, run, environ) for t in tools) if r is not None]


def install(packages: list, apt=_apt) -> list:
    """apt-get update, then apt-get install -y the packages; returns the failures' messages."""
    errors = []
    for argv in (["apt-get", "update"], ["apt-get", "install", "-y", *packages]):
        print("tools: " + " ".join(argv), flush=True)
        rc = apt(argv)
        if rc != 0:
            errors.append(f"`{' '.join(argv)}` failed (exit {rc})")
    return errors


def ensure(do_install: bool, tools=TOOLS, which=shutil.which, run=_run, environ=os.environ,
           apt=_apt) -> list:
    """Check every tool; with do_install, install the Debian packages of those that fail (missing,
    or no version it takes) and check again. Returns the messages of the tools that fail (empty:
    every tool is there, at a version it takes)."""
    results = check_all(tools, which, run, environ)
    packages = sorted({r.tool.package for r in results if not r.ok and r.tool.package})
    errors = []
    if do_install and packages:
        errors = install(packages, apt)
        results = check_all(tools, which, run, environ)
    for r in results:
        print(("ok    " if r.ok else "FAIL  ") + r.message)
    fails = [r for r in results if not r.ok]
    for r in fails:
        if r.tool.package and not do_install:
            print(f"      Debian package: {r.tool.package} (python3 -m finetank.tools --install)")
    return errors + [r.message for r in fails]


def main(argv: list | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if set(args) - {"--install"}:
        print("usage: python3 -m finetank.tools [--install]", file=sys.stderr)
        return 2
    fails = ensure("--install" in args)
    if fails:
        print(f"tools: {len(fails)} failed:\n  " + "\n  ".join(fails), file=sys.stderr)
        return 1
    print("tools: every tool the flow calls is there, at a version it takes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
