# ---------------------------------------------------------------
# test_preflight.py  module and tool preflight
# ---------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from tally import preflight

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLEAN = CASES / "preflight_clean.py"
MISSING = CASES / "preflight_missing.py"
SYNTAX = CASES / "preflight_syntax.py"


@pytest.fixture
def machine(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "faketool"
    program.write_text("#!/bin/sh\nexit 0\n")
    program.chmod(0o755)
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("all:\n")
    return {"path": str(tools), "flow": flow}


def run(machine, *arguments, flow=None):
    environment = dict(os.environ, PATH=machine["path"])
    environment.pop("FLOW_HOME", None)
    command = [sys.executable, "-m", "tally.preflight",
               "--flow-home", str(machine["flow"] if flow is None else flow), *arguments]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


# ---------------------------------------------------------------
# import scan
# ---------------------------------------------------------------

def test_scan_leaves_out_stdlib_own_package_and_relative():
    names = preflight.imported_names(CLEAN)
    assert {"os", "pathlib", "sys", "json", "tally", "pytest", "__future__"} <= names
    assert preflight.third_party(names) == {"pytest"}


def test_scan_finds_imports_inside_functions():
    assert preflight.third_party(preflight.imported_names(MISSING)) == {
        "nomodule_for_test", "nomodule_also_for_test"}


def test_syntax_error_fails():
    with pytest.raises(preflight.PreflightError, match="cannot parse .*preflight_syntax.py: line 7"):
        preflight.imported_names(SYNTAX)


def test_missing_source_fails(tmp_path):
    problems, _ = preflight.check_modules([tmp_path / "none.py"])
    assert len(problems) == 1 and "cannot read" in problems[0]


def test_project_sources_pass_with_test_interpreter():
    sources = preflight.project_sources()
    assert (ROOT / "tally" / "verilog.py") in sources
    assert (ROOT / "tests" / "test_preflight.py") in sources
    assert not [path for path in sources if CASES in path.parents]
    problems, modules = preflight.check_modules(sources)
    assert problems == []
    assert {"klayout", "lark", "liberty", "pytest", "sympy"} <= set(modules)


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def test_clean_case_passes(machine):
    result = run(machine, "--source", str(CLEAN), "--tool", "faketool")
    assert result.returncode == 0, result.stderr
    assert "modules pytest" in result.stdout


def test_made_up_modules_fail_and_both_are_listed(machine):
    result = run(machine, "--source", str(MISSING), "--tool", "faketool")
    assert result.returncode == 1
    assert "missing module nomodule_for_test (imported by tests/cases/preflight_missing.py)" in result.stderr
    assert "missing module nomodule_also_for_test" in result.stderr


def test_missing_tool_fails(machine):
    result = run(machine, "--source", str(CLEAN), "--tool", "faketool", "--tool", "notool")
    assert result.returncode == 1
    assert "missing tool notool" in result.stderr
    assert "faketool" not in result.stderr


def test_syntax_case_fails_on_the_command_line(machine):
    result = run(machine, "--source", str(SYNTAX), "--tool", "faketool")
    assert result.returncode == 1
    assert "cannot parse" in result.stderr


def test_flow_home_without_makefile_fails(machine, tmp_path):
    result = run(machine, "--source", str(CLEAN), "--tool", "faketool", flow=tmp_path / "bin")
    assert result.returncode == 1
    assert "missing OpenROAD-flow-scripts" in result.stderr


def test_flow_home_unset_fails(machine):
    result = run(machine, "--source", str(CLEAN), "--tool", "faketool", flow="")
    assert result.returncode == 1
    assert "FLOW_HOME is not set" in result.stderr


def test_every_miss_is_printed(machine, tmp_path):
    result = run(machine, "--source", str(MISSING), "--source", str(SYNTAX),
                 "--source", str(tmp_path / "none.py"),
                 "--tool", "notool", "--tool", "faketool", "--tool", "othertool",
                 flow=tmp_path / "noflow")
    assert result.returncode == 1
    lines = [line for line in result.stderr.splitlines() if line.startswith("preflight: ")]
    assert len(lines) == 8, result.stderr
    assert lines[-1].startswith("preflight: 7 missing or unreadable")


def test_default_tools_missing_from_empty_path(machine):
    result = run(machine, "--source", str(CLEAN))
    assert result.returncode == 1
    for tool in preflight.TOOLS:
        assert f"missing tool {tool} " in result.stderr


# ---------------------------------------------------------------
# broken package
# ---------------------------------------------------------------

def test_missing_dependency_of_present_package(machine, tmp_path, monkeypatch):
    package = tmp_path / "site" / "present_for_test"
    package.mkdir(parents=True)
    (package / "__init__.py").write_text("import nomodule_for_test\n")
    user = tmp_path / "user.py"
    user.write_text("import present_for_test\n")
    monkeypatch.setenv("PYTHONPATH", str(tmp_path / "site"))
    result = run(machine, "--source", str(user), "--tool", "faketool")
    assert result.returncode == 1
