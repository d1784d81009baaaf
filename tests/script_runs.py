import subprocess
import sys


def run(script, *arguments, environment=None, timeout=60):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=timeout)


# figures of a run that must succeed
def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values
