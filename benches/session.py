import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(
    r"\berror\b|timestep too small|singular|no convergence|transient op"
    r"|iteration limit|simulation\(s\) aborted",
    re.IGNORECASE,
)
DONE = "session_step_done"


class BenchError(RuntimeError):
    pass


def check_log(log_text, where="log"):
    for number, line in enumerate(log_text.splitlines(), start=1):
        if FAILURE.search(line):
            raise BenchError(f"{where} line {number}: {line.strip()}")


def signoff_paths():
    try:
        return [Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} not set") from None


def circuit(title, header, netlist, includes, code):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'benches' / name}" for name in includes]
    lines += [f".param code={code}", ".end", ""]
    return "\n".join(lines)


class Session:
    # one ngspice process in pipe mode, so that python can pick the next step from the last
    # result while the circuit and its mismatch draw stay loaded

    def __init__(self, folder, name):
        self.folder = folder
        self.log = open(folder / f"{name}.log", "w", encoding="utf-8")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"],
                cwd=folder,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
                errors="replace",
            )
        except OSError as error:
            self.log.close()
            raise BenchError(f"ngspice did not start: {error}") from None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def run(self, *commands):
        text = "\n".join(commands) + f"\necho {DONE}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"ngspice stopped, see {self.log.name}") from None

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise BenchError(f"ngspice stopped, see {self.log.name}")

        # the echo of each command comes back after the prompt, so only output lines are checked
        output = "\n".join(line for line in lines if " -> " not in line)
        check_log(output, self.log.name)
        return output

    def values(self, tag, *expressions):
        lets = [f"let probe{index} = {expression}" for index, expression in enumerate(expressions)]
        fields = " ".join(f"$&probe{index}" for index in range(len(expressions)))
        output = self.run(*lets, f'echo "{tag} {fields}"')
        for line in output.splitlines():
            words = line.split()
            if words and words[0] == tag:
                break
        else:
            raise BenchError(f"no {tag} line in ngspice's answer")
        if len(words) != len(expressions) + 1:
            raise BenchError(f"{tag}: {line.strip()!r} holds {len(words) - 1} values")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{tag}: {line.strip()!r} is not numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{tag}: {line.strip()!r} is not finite")
        return numbers

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()
