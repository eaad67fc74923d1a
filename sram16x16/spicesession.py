# Interactive ngspice session

import os
import re
import subprocess
import tomllib

# Whole words, so that a figure such as "errors = 0" is no failure
FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix|no convergence", re.IGNORECASE)

# gmin stepping recovers from these, and a solve that does not recover ends in "no convergence" or "aborted"
RECOVERED = ("warning: singular matrix",)


def failure(lines):
    """The first line of ngspice output that reports a failed simulation, or None."""
    for line in lines:
        lowered = line.strip().lower()
        if "echo" in lowered or lowered.startswith(RECOVERED):
            continue
        if FAILURE.search(lowered):
            return line.strip()
    return None


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "sram16x16.toml")


def drawn_cells(config=CONFIG):
    """The cells that have a layout in the signoff configuration, in its order"""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return tuple(cell["name"] for cell in cells if "layout" in cell)


# Drawn cells: runs outside signoff take signoff's extraction, as make macro does
DRAWN = drawn_cells()


def leaf_netlist(build, cell):
    """The netlist of a leaf cell: extracted when it is drawn, else its schematic"""
    return os.path.join(build, "extracted" if cell in DRAWN else "xschem", f"{cell}.spice")


OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """An ngspice start-up file in folder: one thread and the kit's compiled models."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in OSDI:
            handle.write(f"osdi {kit}/osdi/{model}\n")


class SimulationError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """The figures printed as 'name = value'; every one in names must be there and numeric."""
    reported = failure(text.splitlines())
    if reported:
        raise SimulationError(f"simulator reported: {reported}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))
    return found


def run_batch(folder, name, text):
    """Run one deck in batch mode in folder and return its log; a non-zero exit is an error."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with code {result.returncode} on {name}, see {folder}/{name}.log")
    return log


class Session:
    def __init__(self, deck, folder, environment=None):
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, env=environment,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.log = open(f"{folder}/session.log", "w")
        self.command("echo session open")

    # Send lines and collect output up to a marker
    def command(self, *lines):
        self.count += 1
        marker = f"END_OF_STEP_{self.count}"
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice ended early:\n" + "".join(output[-20:]))
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        reported = failure(output)
        if reported:
            raise SimulationError(f"ngspice reported: {reported}")
        return text

    # Read one scalar printed as name = value
    def value(self, expression):
        text = self.command(f"let probe_value = {expression}", "print probe_value")
        match = re.search(r"probe_value\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"no value for {expression}:\n{text}")
        return float(match.group(1))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


if __name__ == "__main__":
    print(" ".join(DRAWN))
