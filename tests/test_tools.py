"""finetank.tools on fake tool outputs: each version rule just past (fails) and just inside (passes), a
missing tool and an output without a version fail naming the tool, and a missing tool asks apt-get
for its Debian package (a fake runner: no tool and no apt-get runs here)."""
from __future__ import annotations

import pytest

from finetank import tools as T

# the first lines each tool prints for its version command, with the version to put in
OUTPUT = {"python3": "Python {}", "make": "GNU Make {}\nBuilt for x86_64-pc-linux-gnu",
          "git": "git version {}", "ngspice": "******\n** ngspice-{} : Circuit level simulation program",
          "magic": "{}", "netgen": "Netgen {} compiled on Thu Jan  1 00:00:01 UTC 1970",
          "klayout": "KLayout {}", "$PYTHON_EXE": "klayout {}"}

# (tool, version just inside its rule, versions just past it)
RULES = [("ngspice", "45", ["44", "44.2", "46"]),
         ("magic", "8.3.0", ["8.2.194", "8.2"]),
         ("netgen", "1.5.0", ["1.4.99"]),
         ("klayout", "0.28.0", ["0.27.9"]),
         ("python3", "3.11.0", ["3.10.14"]),
         ("$PYTHON_EXE", "0.28.0", ["0.27.9"])]

ENV = {"PYTHON_EXE": "/fake/python"}


class Machine:
    """A fake PATH and fake tools. `outputs`: what each present tool's version command prints (a
    tool not in it is not on the PATH; venv rides on python3 and fails to import without its entry).
    Installing a Debian package adds the outputs `provides` lists for it. `apt_calls` records apt."""

    def __init__(self, outputs: dict, provides: dict | None = None):
        self.outputs = dict(outputs)
        self.provides = provides or {}
        self.apt_calls = []
        self.paths = {}                 # fake path -> the name it was looked up by

    @staticmethod
    def _tools(name):
        return [t for t in T.TOOLS if name in (t.names or (t.command[0], ENV.get(t.env)))]

    def which(self, name):
        if self._tools(name)[0].name not in self.outputs:     # python3 before venv
            return None
        path = f"/fake/bin/{len(self.paths)}"
        self.paths[path] = name
        return path

    def run(self, argv):
        tool = next(t for t in self._tools(self.paths[argv[0]]) if list(t.command[1:]) == argv[1:])
        return 0, self.outputs.get(tool.name, "ModuleNotFoundError: No module named 'ensurepip'")

    def apt(self, argv):
        self.apt_calls.append(argv)
        if argv[:2] == ["apt-get", "install"]:
            for pkg in argv[3:]:
                self.outputs.update(self.provides.get(pkg, {}))
        return 0


def good() -> dict:
    """Every tool present at a version it takes."""
    out = {name: OUTPUT[name].format(v) for name, v, _ in RULES}
    out.update({"make": OUTPUT["make"].format("4.4.1"), "git": OUTPUT["git"].format("2.47.3"),
                "openvaf": "OpenVAF-reloaded unknown", "venv": "venv ok"})
    return out


def result(m: Machine, name: str) -> T.Result:
    return next(r for r in T.check_all(which=m.which, run=m.run, environ=ENV) if r.tool.name == name)


def test_every_tool_present_passes(capsys):
    m = Machine(good())
    assert T.ensure(True, which=m.which, run=m.run, environ=ENV, apt=m.apt) == []
    assert m.apt_calls == []            # nothing missing: no apt-get, not even update
    assert {r.tool.name for r in T.check_all(which=m.which, run=m.run, environ=ENV)} == {t.name for t in T.TOOLS}


@pytest.mark.parametrize("name,inside,past", RULES)
def test_rule_just_inside_and_just_past(name, inside, past):
    m = Machine(good())
    m.outputs[name] = OUTPUT[name].format(inside)
    assert result(m, name).ok, result(m, name).message
    for v in past:
        m.outputs[name] = OUTPUT[name].format(v)
        r = result(m, name)
        assert not r.ok and not r.missing
        assert r.message.startswith(f"{name}: version {v} found") and "needs version" in r.message, r.message


def test_rule_texts():
    assert T.by_name("ngspice").rule == "== 45" and T.need_text("== 45") == "version 45"
    assert T.need_text(">= 8.3") == "version 8.3 or newer" and T.need_text("") == "any version"
    assert T.version_ok((45, 2), "== 45") and not T.version_ok((4, 5), "== 45")
    assert T.version_ok((8, 3), ">= 8.3") and T.version_ok((9, 0), ">= 8.3")


@pytest.mark.parametrize("name", [t.name for t in T.TOOLS if t.name != "venv"])
def test_missing_tool_fails_naming_it(name):
    m = Machine({k: v for k, v in good().items() if k != name})
    r = result(m, name)
    assert not r.ok and r.missing and r.message.startswith(f"{name}: not found on PATH"), r.message


def test_python_without_venv_fails():
    m = Machine({k: v for k, v in good().items() if k != "venv"})
    r = result(m, "venv")
    assert not r.ok and "printed no version" in r.message and "No module named 'ensurepip'" in r.message


@pytest.mark.parametrize("name", ["ngspice", "magic", "netgen", "klayout", "openvaf", "python3", "make"])
def test_output_without_version_fails_naming_it(name):
    m = Machine(good())
    m.outputs[name] = "Segmentation fault"
    r = result(m, name)
    assert not r.ok and not r.missing
    assert r.message.startswith(f"{name}: `") and "printed no version" in r.message, r.message
    assert "'Segmentation fault'" in r.message


def test_python_exe_checked_only_where_set():
    m = Machine(good())
    names = {r.tool.name for r in T.check_all(which=m.which, run=m.run, environ={})}
    assert "$PYTHON_EXE" not in names and "klayout" in names


@pytest.mark.parametrize("name,package", [("klayout", "klayout"), ("netgen", "netgen-lvs"), ("git", "git"),
                                          ("make", "make"), ("venv", "python3-venv")])
def test_missing_tool_installs_its_debian_package(name, package):
    m = Machine({k: v for k, v in good().items() if k != name}, provides={package: {name: good()[name]}})
    assert T.ensure(True, which=m.which, run=m.run, environ=ENV, apt=m.apt) == []
    assert m.apt_calls == [["apt-get", "update"], ["apt-get", "install", "-y", package]]


def test_no_install_without_the_flag():
    m = Machine({k: v for k, v in good().items() if k != "klayout"})
    fails = T.ensure(False, which=m.which, run=m.run, environ=ENV, apt=m.apt)
    assert m.apt_calls == [] and len(fails) == 1 and fails[0].startswith("klayout: not found")


def test_netgen_installed_as_netgen_lvs():
    """Debian's netgen-lvs installs the command netgen-lvs (not netgen): the check and the flow take it."""
    def which(n):
        return "/usr/bin/netgen-lvs" if n == "netgen-lvs" else None

    def run(argv):
        assert argv == ["/usr/bin/netgen-lvs", "-batch", "quit"]
        return 0, OUTPUT["netgen"].format("1.5.133")

    r = T.check(T.by_name("netgen"), which=which, run=run)
    assert r.ok and r.message.startswith("netgen: 1.5.133 (/usr/bin/netgen-lvs)"), r.message
    assert T.exe("netgen", which=which) == "netgen-lvs"
    assert T.exe("netgen", which=lambda n: "/x/" + n) == "netgen"


def test_installed_but_still_wrong_fails_naming_version():
    """klayout missing; Debian's package brings a version below the rule: fail, found and needed."""
    m = Machine({k: v for k, v in good().items() if k != "klayout"},
                provides={"klayout": {"klayout": OUTPUT["klayout"].format("0.27.9")}})
    fails = T.ensure(True, which=m.which, run=m.run, environ=ENV, apt=m.apt)
    assert m.apt_calls[-1] == ["apt-get", "install", "-y", "klayout"]
    assert len(fails) == 1 and fails[0].startswith("klayout: version 0.27.9 found")
    assert "needs version 0.28 or newer" in fails[0]


def test_install_that_brings_nothing_fails_naming_the_tool():
    m = Machine({k: v for k, v in good().items() if k != "netgen"})
    fails = T.ensure(True, which=m.which, run=m.run, environ=ENV, apt=m.apt)
    assert m.apt_calls[-1] == ["apt-get", "install", "-y", "netgen-lvs"]
    assert len(fails) == 1 and fails[0].startswith("netgen: not found on PATH")


@pytest.mark.parametrize("name", ["ngspice", "magic", "openvaf"])
def test_no_debian_package_no_install(name):
    """ngspice (Debian's is 44.2, too old), magic and openvaf: nothing is installed, the failure
    names the tool and says what to do."""
    m = Machine({k: v for k, v in good().items() if k != name})
    fails = T.ensure(True, which=m.which, run=m.run, environ=ENV, apt=m.apt)
    assert m.apt_calls == [] and len(fails) == 1 and fails[0].startswith(f"{name}: not found")
    assert fails[0].endswith(T.by_name(name).hint)
    assert "44.2, too old" in T.by_name("ngspice").hint


def test_failed_apt_is_reported():
    m = Machine({k: v for k, v in good().items() if k != "klayout"})
    fails = T.ensure(True, which=m.which, run=m.run, environ=ENV, apt=lambda argv: 100)
    assert fails[0] == "`apt-get update` failed (exit 100)" and fails[-1].startswith("klayout: not found")


def test_cli_usage():
    assert T.main(["--bogus"]) == 2
