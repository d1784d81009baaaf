import shutil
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


# A noise run folder copied from a case, each named file changed or removed
def noise_folder(case, tmp_path, replaced):
    folder = tmp_path / "run"
    folder.mkdir()
    # the log is kept as run_log.txt, because the repository ignores *.log
    for source, name in (("run_log.txt", "run.log"), ("operating_point.txt", "operating_point.txt"),
                         ("noise_totals.txt", "noise_totals.txt")):
        shutil.copy(case / source, folder / name)
    for name, change in replaced.items():
        path = folder / name
        if change is None:
            path.unlink()
        else:
            path.write_text(change(path.read_text()))
    return folder
