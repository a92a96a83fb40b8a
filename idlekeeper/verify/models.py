"""A run-time copy of the kit's ngspice model library (combined/) cut down to
the devices our cells use.  Loading the whole library takes 4.5-9 s per ngspice
process, almost all of it parsing models_fet.spice; the cut-down copy loads in
about 0.5 s and gives identical results (tests/test_models.py).  The copy lives
outside the repository, in the temp folder, keyed by the kit file it came from.

Per corner section of combined/sky130.lib.spice: its parameter files and
models_global.spice are included as they are; models_fet.spice is replaced by
the .subckt blocks of DEVICES (and the lines outside any .subckt); the bjt,
diode, resistor, capacitor and legacy discrete model files are left out."""
import hashlib
import os
import re
import tempfile

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
           "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KEEP_INCLUDES = re.compile(r"continuous/(parameters_\w+|models_global)\.spice$")


def _fets(src):
    out, inside = [], None
    with open(src) as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if m:
                inside = m[1]
            if inside is None or inside in DEVICES:
                out.append(line)
            if re.match(r"\s*\.ends", line, re.I):
                inside = None
    return "".join(out)


def _sections(kit_lib, fet_path):
    base = os.path.dirname(kit_lib)
    text = open(kit_lib).read()
    out = [f"* cut-down copy of {kit_lib}: devices {' '.join(DEVICES)}\n"]
    for c in CORNERS:
        m = re.search(rf"^\.lib {c}\n(.*?)^\.endl {c}", text, re.M | re.S)
        if not m:
            raise ValueError(f"corner: {c} not found in {kit_lib}")
        out.append(f".lib {c}\n")
        for line in m[1].splitlines():
            inc = re.match(r"\.include\s+(\S+)", line)
            if not inc:
                out.append(line + "\n")
            elif inc[1] == "continuous/models_fet.spice":
                out.append(f".include {fet_path}\n")
            elif KEEP_INCLUDES.search(inc[1]):
                out.append(f".include {os.path.join(base, inc[1])}\n")
        out.append(f".endl {c}\n")
    return "".join(out)


def reduced_lib(kit_lib):
    """Path of the cut-down library (written once, atomically)."""
    fet_src = os.path.join(os.path.dirname(kit_lib), "continuous", "models_fet.spice")
    st = [os.stat(p) for p in (kit_lib, fet_src)]
    key = hashlib.sha256(repr((kit_lib, DEVICES, CORNERS, [(s.st_size, s.st_mtime_ns) for s in st])).encode()).hexdigest()[:12]
    d = os.path.join(tempfile.gettempdir(), f"idlekeeper-models-{key}")
    lib = os.path.join(d, "sky130_ik.lib.spice")
    if os.path.exists(lib):
        return lib
    os.makedirs(d, exist_ok=True)
    fet = os.path.join(d, "models_fet_ik.spice")
    for path, text in ((fet, _fets(fet_src)), (lib, _sections(kit_lib, fet))):
        tmp = f"{path}.{os.getpid()}"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    return lib
