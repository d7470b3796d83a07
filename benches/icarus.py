import re
import subprocess


def summary(text, names):
    """The SUMMARY lines of one testbench run, each of the given names exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("SUMMARY"):
            continue
        match = re.fullmatch(r"SUMMARY (\w+) = (\d+)", line.strip())
        if not match or match[1] not in names:
            raise ValueError(f"unreadable summary line: {line.strip()}")
        if match[1] in found:
            raise ValueError(f"{match[1]} reported twice")
        found[match[1]] = int(match[2])
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"no summary of {', '.join(missing)}")
    return found


def run(name, folder, testbench, sources, defines, plusargs, timeout=600):
    """Standard output of the testbench compiled with the netlist in sources and run in vvp."""
    for path in [testbench, *sources]:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(testbench), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed on the {name} netlist, see {folder / (name + '.compile.log')}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed on the {name} netlist, see {folder / (name + '.log')}")
    return done.stdout
