"""odcw command line."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import config, spice
from .cache import Cache
from .errors import OdcwError

# commands not built yet: each stands in signoff/pending and exits 2
NOT_BUILT = ("calib",)


def _cmd_corners(args) -> int:
    from . import corners
    result = corners.listing(args.kit, args.library, Path(args.corners))
    if args.json:
        print(json.dumps(result.as_dict(), indent=1))
    else:
        print(corners.render(result), end="")

    # print what was read, then each error
    for error in result.errors:
        print(f"odcw corners: error: {error}", file=sys.stderr)
    return 1 if result.errors else 0


def _cmd_char(args) -> int:
    from .char import characterise
    corner = config.corner(Path(args.corners), args.corner)
    cells = config.load_cells(Path(args.cells))
    names = args.cell or list(cells)
    unknown = [n for n in names if n not in cells]
    if unknown:
        raise config.ConfigError(f"{args.cells}: unknown cell {', '.join(unknown)}")
    cache = None if args.no_cache else Cache(Path(args.build) / "cache", spice.version())
    failed = []
    for name in names:
        try:
            out = characterise(config.leave_out(cells[name], args.leave_out), corner, Path(args.build) / "lib" / corner.name,
                               Path(args.build) / "run", args.jobs, cache)
        except OdcwError as exc:
            print(f"odcw char: error: {exc}", file=sys.stderr)
            failed.append(name)
            continue
        s = out["stats"]
        print(f"{out['lib']}: {s['entries']} entries, {s['rounds']} rounds, {s['transient_runs']} transient runs "
              f"({s['transient_runs_cached']} from cache), {s['decks']} decks, {s['cpu_seconds']:.1f} CPU-s")
        if "delays" in s:
            d = s["delays"]
            print(f"{out['lib']}: delays and capacitances: {d['entries']} entries, {d['transient_runs']} transient runs "
                  f"({d['transient_runs_cached']} from cache), {d['decks']} decks, {d['cpu_seconds']:.1f} CPU-s")
    if failed:
        print(f"odcw char: no Liberty written for {', '.join(failed)} at {corner.name}", file=sys.stderr)
        return 1
    return 0


def _cmd_verify(args) -> int:
    from .verify import verify_corner
    corner = config.corner(Path(args.corners), args.corner)
    cells = config.load_cells(Path(args.cells))
    unknown = [n for n in args.cell or [] if n not in cells]
    if unknown:
        raise config.ConfigError(f"{args.cells}: unknown cell {', '.join(unknown)}")
    if args.cell:
        cells = {name: cell for name, cell in cells.items() if name in args.cell}
    cells = {name: config.leave_out(cell, args.leave_out) for name, cell in cells.items()}
    cache = None if args.no_cache else Cache(Path(args.build) / "cache", spice.version())
    ok = verify_corner(cells, corner, Path(args.build), args.jobs, cache, Path(args.report) if args.report else None,
                       Path(args.pending), args.max_step)
    return 0 if ok else 1


def _cmd_draw(args) -> int:
    from . import draw
    corner = config.corner(Path(args.corners), args.corner)
    cells = config.load_cells(Path(args.cells))
    cache = None if args.no_cache else Cache(Path(args.build) / "cache", spice.version())
    listed = draw.listed_points(Path(args.points), cells) if args.points else None
    drawn, left_out = draw.run(cells, corner, Path(args.build), args.jobs, cache, args.seed, args.per_arc, listed)

    # print each survivor, then the count
    for name in left_out:
        print(f"odcw draw: {name} is left out of the library at {corner.name}; not drawn")
    survivors = [d for d in drawn if not d.row.ok]
    for d in survivors:
        r = d.row
        side = "unsafe: V+ fails" if d.unsafe else "V- passes"
        print(f"odcw draw: SURVIVOR {d.cell} {r.key[0]} at {', '.join(f'{x:g}' for x in r.index_ns)} ns: "
              f"V {r.value * 1e12:.1f} ps, {side}")
    print(f"odcw draw: seed {args.seed}, {corner.name}: {len(survivors)} of {len(drawn)} points off by more than "
          f"res + 5 ps, {sum(d.unsafe for d in survivors)} on the unsafe side")
    if args.report:
        command = "odcw draw " + " ".join(sys.argv[2:]) if sys.argv[1:2] == ["draw"] else f"odcw draw --seed {args.seed}"
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(draw.render(corner, drawn, left_out, command))
    return 0


def _cmd_bench(args) -> int:
    from .bench import bench, points_timing
    cells = config.load_cells(Path(args.cells))
    corners = config.load_corners(Path(args.corners))
    names = args.corner or list(corners)
    unknown = [n for n in names if n not in corners]
    if unknown:
        raise config.ConfigError(f"{args.corners}: unknown corner {', '.join(unknown)}")
    if args.points_timing:
        cell = next(iter(cells.values()))
        rows = points_timing(cell, corners[names[0]], Path(args.build) / "run" / "bench")
        for r in rows:
            print(f"{cell.name} at {names[0]}: one deck of {r['points']} point{'s' if r['points'] > 1 else ''}: "
                  f"{r['cpu_seconds']:.2f} CPU-s")
        per = (rows[-1]["cpu_seconds"] - rows[0]["cpu_seconds"]) / (rows[-1]["points"] - rows[0]["points"])
        print(f"a point after the model load: {per:.3f} CPU-s; the load and first point: {rows[0]['cpu_seconds']:.2f} CPU-s")
        return 0
    return bench(cells, [corners[n] for n in names], Path(args.build), args.json)


def _cmd_sdf(args) -> int:
    from .sdf.write import write_sdf
    verilog = Path(args.verilog)
    sdc = Path(args.sdc) if args.sdc else verilog.with_suffix(".sdc")
    if not args.sdc and not sdc.is_file():
        sdc = None
    top = args.top or verilog.stem
    out = Path(args.out) if args.out else Path(args.build) / "sdf" / f"{top}.sdf"
    paths = write_sdf([Path(p) for p in args.lib], verilog, out, top, sdc, args.digits)
    print(f"odcw sdf: {paths['sdf']} (OpenSTA's own: {paths['opensta']}, slews: {paths['slews']})"
          + ("" if sdc else "; no SDC, so every slew is OpenSTA's default"))
    return 0


def _cmd_audit_sdf(args) -> int:
    from .sdf import audit, netlist, read
    from .sdf.checks import load_libraries
    from .sdf.write import load_slews
    library = load_libraries(args.lib)
    sdf = read.load(Path(args.sdf))
    instances = None
    slews = None
    if args.slews:
        recorded = load_slews(Path(args.slews))
        slews = {name: entry.pins for name, entry in recorded.items()}
        instances = {name: entry.cell for name, entry in recorded.items()}
    if args.verilog:
        instances = netlist.instances(Path(args.verilog), args.top)
    result = audit.audit(sdf, library, instances, slews)
    if args.json:
        print(json.dumps(result.as_dict(), indent=1))
    else:
        print(audit.render(result), end="")
    return 0 if result.clean else 1


def _cmd_lint_lib(args) -> int:
    from .lint import LintError, lint
    try:
        findings, notes = lint([Path(p) for p in args.libs], [Path(p) for p in args.verilog] if args.verilog else None,
                               [Path(p) for p in args.records] if args.records else None,
                               Path(args.signoff) if args.signoff else None)
    except LintError as exc:
        print(f"odcw lint-lib: error: {exc}", file=sys.stderr)
        return 2
    for line in findings:
        print(f"odcw lint-lib: {line}")
    for line in notes:
        print(f"odcw lint-lib: note: {line}")
    print(f"odcw lint-lib: {len(findings)} finding(s) in {', '.join(args.libs)}")
    return 1 if findings else 0


def _cmd_lib_subset(args) -> int:
    from .char import write_subset
    corner = config.corner(Path(args.corners), args.corner)
    cells = config.load_cells(Path(args.cells))
    if args.cell not in cells:
        raise config.ConfigError(f"{args.cells}: unknown cell {args.cell}")
    record = Path(args.build) / "lib" / corner.name / f"{args.cell}.json"
    write_subset(config.leave_out(cells[args.cell], args.leave_out), corner, record, Path(args.out))
    print(f"{args.out}: {args.cell} at {corner.name} from {record}" +
          (f", {', '.join(args.leave_out)} left out" if args.leave_out else ""))
    return 0


def _cmd_merge(args) -> int:
    from .merge import merge
    merge([Path(p) for p in args.inputs], Path(args.out), args.library, args.generator)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="odcw", description="odcondwidth: constraint characterisation of own sky130 cells in ngspice")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    sub = parser.add_subparsers(dest="command", required=True)

    def common(p, jobs=True):
        p.add_argument("--cells", default="cellset.yaml")
        p.add_argument("--corners", default="corners.yaml")
        if jobs:
            p.add_argument("-j", "--jobs", type=int, default=1, help="ngspice processes at once")
            p.add_argument("--no-cache", action="store_true", help="run every deck even where build/cache holds it")

    p = sub.add_parser("corners", help="shipped corners of a kit library, read from Liberty headers, and corners.yaml against them")
    p.add_argument("--kit", default="sky130A")
    p.add_argument("--library", default="sky130_fd_sc_hd")
    p.add_argument("--corners", default="corners.yaml")
    p.add_argument("--json", action="store_true", help="one JSON object instead of the tables")
    p.set_defaults(func=_cmd_corners)

    def leave(p):
        p.add_argument("--leave-out", action="append", default=[], metavar="CLASS",
                       help="leave the arcs of this class out, as CI's sample does (repeatable)")

    p = sub.add_parser("char", help="characterise constraints: build/lib/<corner>/<cell>.lib")
    common(p)
    p.add_argument("--corner", required=True)
    p.add_argument("--cell", action="append", help="only this cell (repeatable)")
    leave(p)
    p.set_defaults(func=_cmd_char)

    p = sub.add_parser("lib-subset", help="a cell's library from its char record with arc classes left out")
    common(p, jobs=False)
    p.add_argument("--corner", required=True)
    p.add_argument("--cell", required=True)
    p.add_argument("--out", required=True)
    leave(p)
    p.set_defaults(func=_cmd_lib_subset)

    p = sub.add_parser("verify", help="unseen-point gate: fresh runs at V +- (res + 5 ps) of every entry")
    common(p)
    p.add_argument("--corner", required=True)
    p.add_argument("--cell", action="append", help="only this cell (repeatable)")
    p.add_argument("--report", help="write a markdown report here (reports/verify-<corner>-<cell>.md)")
    p.add_argument("--pending", default="signoff/pending", help="the pending list, where each missed table stands")
    p.add_argument("--max-step", help="cap ngspice's time step (e.g. 3p) to see that the gate holds at a finer "
                                      "step; writes no counts for bench")
    leave(p)
    p.set_defaults(func=_cmd_verify)

    p = sub.add_parser("draw", help="random off-grid points against the written tables: a score, never a gate")
    common(p)
    p.add_argument("--corner", required=True)
    p.add_argument("--seed", type=int, required=True)
    p.add_argument("--per-arc", type=int, default=4, help="points drawn an arc (default 4)")
    p.add_argument("--points", help="run the points of this YAML file ({cell, arc, slews} each) instead of a draw")
    p.add_argument("--report", help="write a markdown report here")
    p.set_defaults(func=_cmd_draw)

    p = sub.add_parser("bench", help="per cell-corner counts, CPU and wall seconds of the last char and verify runs")
    common(p, jobs=False)
    p.add_argument("--corner", action="append")
    p.add_argument("--json", action="store_true")
    p.add_argument("--points-timing", action="store_true",
                   help="time one deck of 1 point against one of 20 (cost of a point after one model load); simulates")
    p.set_defaults(func=_cmd_bench)

    p = sub.add_parser("merge", help="per-cell libraries of one corner -> one library")
    p.add_argument("out")
    p.add_argument("inputs", nargs="+")
    p.add_argument("--library", required=True)
    p.add_argument("--generator", default="odcw merge", help="command named in the header comment (make lib)")
    p.set_defaults(func=_cmd_merge)

    p = sub.add_parser("sdf", help="SDF: OpenSTA's DELAY, one COND WIDTH per sdf_cond and the other checks from the Liberty")
    p.add_argument("--lib", nargs="+", required=True, help="Liberty files, or folders of *.lib files")
    p.add_argument("--verilog", required=True, help="structural Verilog of the design")
    p.add_argument("--sdc", help="SDC (default: the .sdc beside the Verilog, if there is one)")
    p.add_argument("--top", help="top module (default: the Verilog file's name)")
    p.add_argument("--out", help="SDF to write (default: build/sdf/<top>.sdf); .opensta.sdf and .slews.json go beside it")
    p.add_argument("--digits", type=int, default=4, help="decimals of each value (default 4)")
    p.set_defaults(func=_cmd_sdf)

    p = sub.add_parser("audit-sdf", help="audit any SDF's timing checks against the Liberty, per pin, edge and condition")
    p.add_argument("sdf")
    p.add_argument("--lib", nargs="+", required=True, help="Liberty files, or folders of *.lib files")
    p.add_argument("--verilog", help="structural Verilog: the design's instances and cells")
    p.add_argument("--top", help="top module of --verilog")
    p.add_argument("--slews", help="out.slews.json of odcw sdf: read each table at the pin's slew")
    p.add_argument("--json", action="store_true")
    p.set_defaults(func=_cmd_audit_sdf)

    p = sub.add_parser("lint-lib", help="`when`, sdf_cond, deck levels, pin-level widths and step_ns of Liberty files")
    p.add_argument("libs", nargs="+")
    p.add_argument("--verilog", nargs="+", help="Verilog models, files or folders: each sdf_cond must be a wire")
    p.add_argument("--records", nargs="+", help="folders of the cells' char records (<cell>.json)")
    p.add_argument("--signoff", help="signoff configuration whose [[cell]] step_ns is checked")
    p.set_defaults(func=_cmd_lint_lib)

    for name in NOT_BUILT:
        p = sub.add_parser(name, help="not built yet (signoff/pending)")
        p.add_argument("rest", nargs=argparse.REMAINDER)
        p.set_defaults(func=lambda args, name=name: _not_built(name))

    args = parser.parse_args(argv)
    if getattr(args, "jobs", 1) is not None and getattr(args, "jobs", 1) < 1:
        parser.error("-j must be at least 1")
    if getattr(args, "per_arc", 1) < 1:
        parser.error("--per-arc must be at least 1")
    try:
        return args.func(args)
    except (OdcwError, spice.SpiceError) as exc:
        print(f"odcw {args.command}: error: {exc}", file=sys.stderr)
        return 2
    except FileNotFoundError as exc:
        print(f"odcw {args.command}: error: {exc.filename}: no such file", file=sys.stderr)
        return 2


def _not_built(name: str) -> int:
    print(f"odcw {name}: not built yet; it stands in signoff/pending", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
