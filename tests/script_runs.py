"""Runs a tools/ script as the benches do and reads what it prints."""
import subprocess
import sys


def run_script(script, *args, cwd=None):
    return subprocess.run([sys.executable, str(script), *map(str, args)],
                          capture_output=True, text=True, cwd=cwd, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result, prefix):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(prefix + ": ")
