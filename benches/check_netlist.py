"""Netlist check."""
import sys
from pathlib import Path


def check(path: Path, cell: str) -> None:
    if not path.exists():
        raise SystemExit(f"check_netlist: {path} was not written")
    text = path.read_text()
    if f".subckt {cell} " not in text:
        raise SystemExit(f"check_netlist: {path} has no .subckt {cell}")
    log = path.with_suffix(".log")
    if log.exists() and "error" in log.read_text().lower():
        raise SystemExit(f"check_netlist: xschem reported an error, see {log}")
    print(f"check_netlist: {path} holds .subckt {cell}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: check_netlist.py NETLIST CELL")
    check(Path(sys.argv[1]), sys.argv[2])
