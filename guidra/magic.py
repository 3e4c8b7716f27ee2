import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .pdk import kit_path, MosDevice


def fmt(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def token(value: float) -> str:
    return fmt(value).replace(".", "p")


def body_name(device: MosDevice, w: float, l: float, gate: str = "top") -> str:
    name = f"{device.name}_w{token(w)}_l{token(l)}"
    return name if gate == "top" else f"{name}_{gate}"


def mos_request(device: MosDevice, w: float, l: float, gate: str = "top") -> tuple:
    if gate not in ("top", "bottom"):
        raise ValueError(f"gate contact side must be top or bottom, not {gate}")
    top, bottom = (1, 0) if gate == "top" else (0, 1)
    params = {"w": fmt(w), "l": fmt(l), "nf": 1, "guard": 0, "topc": top, "botc": bottom, "full_metal": 1}
    return body_name(device, w, l, gate), device.model, params


def generate_bodies(requests, out_dir: Path, timeout: int = 300) -> dict:
    """Draw each (name, kit model, parameters) once with the kit's generator.

    Returns {name: gds path}. Bodies already in out_dir are reused.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    wanted = {name: (model, params) for name, model, params in requests}
    missing = {name: req for name, req in wanted.items() if not (out_dir / f"{name}.gds").exists()}

    if missing:
        rcfile = kit_path() / "libs.tech" / "magic" / "sky130A.magicrc"
        lines = ["load guidra_scratch", "box 0 0 0 0"]
        for index, (name, (model, params)) in enumerate(sorted(missing.items())):
            inst = f"dev{index}"
            values = " ".join(f"{key} {value}" for key, value in params.items())
            lines += [
                "load guidra_scratch",
                f"magic::gencell sky130::{model} {inst} {values}".rstrip(),
                f"set c [instance list celldef {inst}]",
                "load $c",
                f"gds write {name}.gds",
            ]
        lines.append("quit -noprompt")
        with tempfile.TemporaryDirectory(prefix="guidra_magic_") as work:
            script = Path(work) / "bodies.tcl"
            script.write_text("\n".join(lines) + "\n")
            env = dict(os.environ, HOME=work)
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                cwd=work, env=env, capture_output=True, text=True, timeout=timeout,
            )
            for name in missing:
                made = Path(work) / f"{name}.gds"
                if not made.exists():
                    raise RuntimeError(
                        f"magic did not draw {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
                    )
                shutil.move(str(made), out_dir / f"{name}.gds")
    return {name: out_dir / f"{name}.gds" for name in wanted}


def generate_mos_bodies(requests, out_dir: Path, timeout: int = 300) -> dict:
    """Draw MOS units (device, w, l, gate side) with one finger and the guard ring off."""
    return generate_bodies([mos_request(*request) for request in requests], out_dir, timeout)
