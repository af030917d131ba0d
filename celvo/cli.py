"""The celvo command."""
import argparse
import sys

from celvo import budget as block_budget
from celvo import measure, report, spice, tables
from celvo import size as block_size
from celvo.check import array as array_check
from celvo.compiler import caparray
from celvo.compiler import switch as switch_compiler
from celvo.equations import switch as switch_equations
from celvo.reference import dcs, nonlinearity


class _Parser(argparse.ArgumentParser):
    # a bad command line is a one-line reason and exit 2, as for every other refusal
    def error(self, message):
        raise SystemExit(f"celvo: {message}")


def _tables(args):
    corners = [args.corner] if args.corner else None
    devices = [args.device] if args.device else None
    for name in corners or []:
        spice.corner(name)
    for name in devices or []:
        if name not in tables.BASE_GRID:
            raise tables.TableError(f"unknown device '{name}' (known: {', '.join(tables.BASE_GRID)})")
    for path in tables.build_all(corners, devices, args.workers):
        print(path)


def _lookup(args):
    figures = tables.lookup(args.device, args.corner, args.l, args.w, args.nf, args.vds, args.vsb,
                            vgs=args.vgs, gm_id=args.gm_id)
    for name in ["id_a", "gm_s", "gds_s", "gmbs_s", "vth_v", "vdsat_v", "cgg_f", "cgs_f", "cgd_f",
                 "cdb_f", "gm_id", "ft_hz", "sid_a2_hz", "sfl_1hz_a2_hz", "sfl_ef", "vgs_v"]:
        print(f"{name} = {figures[name]:.6g}")


def _switch(args):
    figures = switch_equations.switch(args.device, args.corner, args.w, args.l, args.vin, args.ch,
                                      nf=args.nf, vck_v=args.vck)
    for name in ["ron_ohm", "ktc_uv", "q_channel_c", "dv_injection_v", "dv_feedthrough_v",
                 "dv_step_v", "w_dummy_um", "l_dummy_um", "overdrive_v", "q_square_law_c"]:
        print(f"{name} = {figures[name]:.6g}")


BUDGET_FIGURES = [
    "gm1_s", "gain_db", "gain_edge_db", "gbw_hz", "p2_hz", "pm_deg", "pm_margin_deg", "slew_v_us",
    "headroom_v", "beta", "c1_f", "cp_f", "c_out_f", "c_bottom_f", "phase2_load_f",
    "gain_error_static_pct", "gain_error_drawn_pct", "gain_error_pct", "gain_error_ideal_s3_pct",
    "nonlinearity_pct_fs", "ota_vt_v", "s3_ron_ohm", "s3_share_pct", "s3_w_for_settling_um", "s3_common_mode_step_mv",
    "input_tau_ns", "settle_ns", "slewing_ns", "tau_ns", "noise_uv", "noise_phase1_uv",
    "noise_sw_in_uv", "noise_sw_fb_uv", "noise_phase2_uv", "noise_s3_uv", "noise_flicker_uv",
    "gamma_nf", "n_f", "phase1_out_load_f", "phase1_out_load_for_margin_f", "gamma_nf_for_margin", "phase1_share_uv", "idd_a",
    "noise_margin_pct", "gain_error_margin_pct", "cmfb_decay", "cmfb_periods_to_1mv",
    "gain_error_tail_half_pct"]


def _budget(args):
    corners = [args.corner] if args.corner else None
    results = block_budget.budget(args.design, args.sizing, corners)
    for corner_name, figures in results.items():
        print(f"corner = {corner_name}")
        for name in BUDGET_FIGURES:
            if name in figures:
                print(f"{name} = {figures[name]:.6g}")


def _size(args):
    from pathlib import Path
    result = block_size.size(args.design, log=lambda text: print(f"# {text}", file=sys.stderr),
                             studies=not args.no_report)
    unexplained = block_size.print_figures(result)
    # the best sizing is written whatever the margins, so a miss never stops the build
    Path(args.sizing).write_text(block_size.dumps(result["document"]))
    if not args.no_report:
        Path(args.report).write_text(block_size.report(result))
    if unexplained:
        print("celvo: margins missed with no out_of_reach reason in the design file: "
              + "; ".join(unexplained), file=sys.stderr)
        return 1
    return 0


NONLINEARITY_PARAMS = {"c1": "c1", "c3": "c3", "e1": "e1_pct", "e2": "e2_pct", "e3": "e3_pct",
                       "e4": "e4_pct", "cp1v0": "cp1v0", "cp3v0": "cp3v0", "cp10": "cp10",
                       "cp30": "cp30", "cps": "cps", "vbb": "vbb_v", "vphi": "vphi_v",
                       "gamma": "gamma", "vk": "vk_v"}


def _nonlinearity(args):
    given = {field: getattr(args, option) for option, field in NONLINEARITY_PARAMS.items()
             if getattr(args, option) is not None}
    params = nonlinearity.Params(**given)
    # figures first, so a refusal leaves stdout empty
    rows = nonlinearity.listing_table(params)
    point = nonlinearity.listing_point(params, args.av0, args.vot)
    print(f"{'Av0':>9} {'Vot_V':>7} {'nonlinearity_pct':>17}")
    for av0, vot_v, nonlinearity_pct in rows:
        print(f"{av0:9.0f} {vot_v:7.2f} {nonlinearity_pct:17.6f}")
    print(f"gain_error_pct = {point.gain_error_pct:.6g}")
    print(f"nonlinearity_pct_fs = {point.nonlinearity_pct_fs:.6g}")


def _dcs(args):
    print(f"h = {dcs.power_transfer(dcs.wts_argument(args.wts)):.6g}")


def _measure_gain(args):
    measure.gain_main(args.log)


def _measure_noise(args):
    measure.noise_main(args.folder)


def _excerpt(args):
    sys.stdout.write(tables.excerpt_text())


def _report(args):
    return report.main(args.words)


def _compile(args):
    figures = caparray.compile_array(args.design, args.name, args.out)
    for name in ["units", "width_um", "height_um", "area_um2"]:
        print(f"{name} = {figures[name]:.6g}")


def _compile_switch(args):
    figures = switch_compiler.compile_switch(args.design, args.name, args.out)
    for name in ["fingers", "w_um", "l_um", "w_dummy_um", "width_um", "height_um", "area_um2"]:
        print(f"{name} = {figures[name]:.6g}")


def _check_array(args):
    figures, problems = array_check.check(args.gds, args.design, args.name)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for problem in problems:
        print(f"fail: {problem}")
    if problems:
        print(f"celvo: check array {args.name}: {len(problems)} failed", file=sys.stderr)
        return 1
    return 0


def _join_negative_values(argv):
    """'--ch -1e-12' as '--ch=-1e-12': argparse takes an exponent form for an option name."""
    out = []
    for word in argv:
        if out and out[-1].startswith("--") and "=" not in out[-1] and word.startswith("-"):
            try:
                float(word)
            except ValueError:
                pass
            else:
                out[-1] = f"{out[-1]}={word}"
                continue
        out.append(word)
    return out


def main(argv=None):
    argv = _join_negative_values(sys.argv[1:] if argv is None else list(argv))
    parser = _Parser(prog="celvo")
    sub = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    p = sub.add_parser("tables", help="build the gm/ID tables into build/gmid/")
    p.add_argument("--corner")
    p.add_argument("--device")
    p.add_argument("--workers", type=int, default=None)
    p.set_defaults(run=_tables)

    p = sub.add_parser("lookup", help="figures of one device at one bias")
    p.add_argument("device")
    p.add_argument("corner")
    p.add_argument("--l", type=float, required=True, metavar="L_UM")
    p.add_argument("--w", type=float, required=True, metavar="W_UM")
    p.add_argument("--nf", type=int, default=1)
    bias = p.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float)
    bias.add_argument("--gm-id", type=float, dest="gm_id")
    p.add_argument("--vds", type=float, required=True)
    p.add_argument("--vsb", type=float, required=True)
    p.set_defaults(run=_lookup)

    p = sub.add_parser("switch", help="on-resistance, kT/C and the turn-off step of a switch")
    p.add_argument("--device", required=True, choices=sorted(switch_equations.HALVES))
    p.add_argument("--corner", required=True)
    p.add_argument("--w", type=float, required=True, metavar="W_UM")
    p.add_argument("--l", type=float, required=True, metavar="L_UM")
    p.add_argument("--nf", type=int, default=1)
    p.add_argument("--vin", type=float, required=True, metavar="V")
    p.add_argument("--ch", type=float, required=True, metavar="C_F")
    p.add_argument("--vck", type=float, default=None, metavar="V")
    p.set_defaults(run=_switch)

    p = sub.add_parser("budget", help="the block's predicted figures at each corner")
    p.add_argument("design")
    p.add_argument("--sizing", default=str(block_budget.ROOT / "designs" / "scia" / "sizing.json"))
    p.add_argument("--corner")
    p.set_defaults(run=_budget)

    p = sub.add_parser("size", help="size the ota and the switches; write sizing.json and the report")
    p.add_argument("design")
    p.add_argument("--sizing", default=str(block_budget.ROOT / "designs" / "scia" / "sizing.json"))
    p.add_argument("--report", default=str(block_budget.ROOT / "doc" / "scia-sizing.md"))
    p.add_argument("--no-report", action="store_true",
                   help="write sizing.json only, without the report and its studies")
    p.set_defaults(run=_size)

    p = sub.add_parser("analyse", help="reference analyses of the block")
    analyses = p.add_subparsers(dest="analysis", required=True, parser_class=_Parser)
    p = analyses.add_parser("nonlinearity", help="gain nonlinearity, the dissertation's program")
    for option in NONLINEARITY_PARAMS:
        p.add_argument(f"--{option}", default=None)
    p.add_argument("--av0", default=nonlinearity.AV0_START)
    p.add_argument("--vot", default=nonlinearity.VOT_START_V, metavar="V")
    p.set_defaults(run=_nonlinearity)
    p = analyses.add_parser("dcs", help="power transfer H of double correlated sampling")
    p.add_argument("--wts", required=True, metavar="WTS")
    p.set_defaults(run=_dcs)

    p = sub.add_parser("compile", help="the compiler: a capacitor array or a switch to SPICE and GDS")
    kinds = p.add_subparsers(dest="kind", required=True, parser_class=_Parser)
    p = kinds.add_parser("caparray", help="common-centroid MIM array with a ring of dummies")
    p.add_argument("design")
    p.add_argument("name")
    p.add_argument("--out", default="build/compiler")
    p.set_defaults(run=_compile)
    p = kinds.add_parser("switch", help="NMOS, PMOS or transmission-gate switch with its dummies")
    p.add_argument("design")
    p.add_argument("name")
    p.add_argument("--out", default="build/compiler")
    p.set_defaults(run=_compile_switch)

    p = sub.add_parser("check", help="checks of compiled cells")
    kinds = p.add_subparsers(dest="kind", required=True, parser_class=_Parser)
    p = kinds.add_parser("array", help="units, centroids and the dummy ring, read from the GDS")
    p.add_argument("gds")
    p.add_argument("design")
    p.add_argument("name")
    p.set_defaults(run=_check_array)

    p = sub.add_parser("measure", help="figures from a bench's run log")
    kinds = p.add_subparsers(dest="kind", required=True, parser_class=_Parser)
    p = kinds.add_parser("gain", help="gain error and nonlinearity of a staircase of levels")
    p.add_argument("log", nargs="?", default=None, help="run log (default $SIGNOFF_DIR/run.log)")
    p.set_defaults(run=_measure_gain)
    p = kinds.add_parser("noise", help="noise per sample of a phase-held noise run")
    p.add_argument("folder", nargs="?", default=None,
                   help="run folder (default $SIGNOFF_DIR)")
    p.set_defaults(run=_measure_noise)

    p = sub.add_parser("excerpt", help="print the fixed excerpt of the built tables")
    p.set_defaults(run=_excerpt)

    p = sub.add_parser("report", help="datasheet tables (values VALUES_CSV | runs FOLDER CORNERS)")
    p.add_argument("words", nargs=argparse.REMAINDER)
    p.set_defaults(run=_report)

    try:
        args = parser.parse_args(argv)
        return args.run(args) or 0
    except (tables.TableError, spice.SpiceError, report.ReportError,
            switch_equations.SwitchError, block_budget.BudgetError,
            nonlinearity.NonlinearityError, dcs.DcsError, caparray.CompileError,
            array_check.CheckError, measure.MeasureError, block_size.SizeError) as e:
        print(f"celvo: {e}", file=sys.stderr)
        return 2
    except SystemExit as e:
        if isinstance(e.code, str):
            print(e.code, file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
