import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/homir_counter.sv")
BENCHES = {"counter_tb": ("checks", "failures"), "counter_reset_tb": ("checks", "failures", "reset_unknowns")}
FIGURE = re.compile(r"(\w+) = (\d+)")


class BenchError(RuntimeError):
    pass


def compile_bench(name, folder):
    """Build one testbench with the RTL into a vvp image in the run folder."""
    image = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(Path("benches") / f"{name}.sv"), str(RTL)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exited with {done.returncode} on {name}: {(done.stdout + done.stderr).strip()}")
    return image


def figures(name, log):
    """The figures that a finished run printed, each exactly once."""
    text = log.read_text(errors="replace")
    found = {}
    for line in text.splitlines():
        if (match := FIGURE.fullmatch(line.strip())) and match[1] in BENCHES[name]:
            if match[1] in found:
                raise BenchError(f"{log}: {match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = [key for key in BENCHES[name] if key not in found]
    if missing:
        raise BenchError(f"{log}: no line for {', '.join(missing)}, the run did not reach its end")
    return found


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/counter"))
    folder.mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        for suffix in (".vvp", ".build.log", ".log"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)

    images = {name: compile_bench(name, folder) for name in BENCHES}

    # both runs at once, one core each
    runs = {}
    for name, image in images.items():
        with (folder / f"{name}.log").open("w") as stream:
            runs[name] = subprocess.Popen(["vvp", "-n", image.name], cwd=folder, stdout=stream,
                                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    results = {}
    for name, run in runs.items():
        if (code := run.wait()) != 0:
            raise BenchError(f"vvp exited with {code} on {name}, see {folder / (name + '.log')}")
        results[name] = figures(name, folder / f"{name}.log")

    for name, found in results.items():
        print(f"* {name}: {found['checks']} checks, {found['failures']} failed", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"checks = {sum(found['checks'] for found in results.values())}")
    print(f"failures = {sum(found['failures'] for found in results.values())}")
    print(f"reset_unknowns = {results['counter_reset_tb']['reset_unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"counter bench: {error}", file=sys.stderr)
        sys.exit(1)
