"""Derives with sympy the noise that phase 1 of scia leaves on each summing node.

    python3 -m celvo.equations.derive_sampled_noise

writes `celvo/equations/sampled_noise.py` (the closed forms as Python, which celvo budget
evaluates) and the block between the markers of the section "The closed form of phase 1" of
doc/scia-budget.md. It takes about 90 s of one core.

One side of the network in phase 1, three states and three white sources:

    Vo  the ota's output, load C_L; the ota drives -g_m (Vs + e) into it, e its input noise
    Vs  the summing node, C_p to ground, C_3 to Vo, S_fb (R_fb) to Vo
    Vb  C1's bottom plate, C_b to ground, C_1 to Vs, the input switch (R_in) to the held input

    M dx/dt = -G x + B w,  x = (Vo, Vs, Vb),  w = (e, i_fb, i_in)

i_fb flows from Vo to Vs and i_in into Vb, each the thermal noise current of its switch. When
S_fb opens it leaves on the summing node the charge Q = C_1 (Vs - Vb) + C_3 (Vs - Vo) + C_p Vs,
which phase 2 refers to the input as Q/C_1 = c x. For one source of column b and unit
intensity, P solves M P G' + G P M' = b b', the Lyapunov equation A P + P A' + B B' = 0 with
A = -M^-1 G multiplied by M on both sides, so no symbolic inverse is needed. The variance of
Q/C_1 for a one-sided density S of the source is S c P c' / 2, and each function of the
written module returns c P c' / 2, the variance per unit of density.

sympy's `integrate` returned 0 for such noise integrals; solving the Lyapunov equation as a
linear system in the six entries of P does not.
"""
import hashlib
import os
import sys
import textwrap
from pathlib import Path

import sympy as sp

ROOT = Path(__file__).resolve().parents[2]
MODULE = ROOT / "celvo" / "equations" / "sampled_noise.py"
PAGE = ROOT / "doc" / "scia-budget.md"
BEGIN = "<!-- begin: written by python3 -m celvo.equations.derive_sampled_noise -->"
END = "<!-- end: written by python3 -m celvo.equations.derive_sampled_noise -->"

g_m, C_L, C_3, C_p, C_1, C_b, R_fb, R_in = sp.symbols("g_m C_L C_3 C_p C_1 C_b R_fb R_in",
                                                       positive=True)
ARGUMENTS = [g_m, C_L, C_3, C_p, C_1, C_b, R_fb, R_in]
# name, the source it belongs to, the unit of its density
SOURCES = [("ota", "the ota's input noise e", "V^2/Hz"),
           ("sw_fb", "S_fb's noise current i_fb", "A^2/Hz"),
           ("sw_in", "the input switch's noise current i_in", "A^2/Hz")]


def network():
    caps = sp.Matrix([[C_L + C_3, -C_3, 0],
                      [-C_3, C_p + C_3 + C_1, -C_1],
                      [0, -C_1, C_1 + C_b]])
    conductances = sp.Matrix([[1 / R_fb, g_m - 1 / R_fb, 0],
                              [-1 / R_fb, 1 / R_fb, 0],
                              [0, 0, 1 / R_in]])
    inputs = sp.Matrix([[-g_m, -1, 0],
                        [0, 1, 0],
                        [0, 0, 1]])
    charge = sp.Matrix([[-C_3, C_1 + C_3 + C_p, -C_1]]) / C_1
    return caps, conductances, inputs, charge


def variance_per_density(column):
    """c P c' / 2 for the source in column COLUMN of the inputs, as one rational function."""
    caps, conductances, inputs, charge = network()
    p = sp.symbols("p0:6")
    cov = sp.Matrix([[p[0], p[1], p[2]], [p[1], p[3], p[4]], [p[2], p[4], p[5]]])
    b = inputs[:, column]
    residual = caps * cov * conductances.T + conductances * cov * caps.T - b * b.T
    equations = [residual[i, j] for i in range(3) for j in range(i, 3)]
    solution = sp.solve(equations, p, dict=True)
    if len(solution) != 1:
        raise RuntimeError(f"the Lyapunov equation of column {column} has "
                           f"{len(solution)} solutions")
    variance = (charge * cov.subs(solution[0]) * charge.T)[0] / 2
    return sp.factor(sp.together(variance))


def limits(forms):
    """Two limits of the closed forms, each one that a hand calculation gives."""
    k_t = sp.Symbol("k_B") * sp.Symbol("T")
    # the follower's S g_m/(4 C) on C_L + C_p + C_1, times ((C_1 + C_p)/C_1)^2
    ideal_ota = sp.factor(sp.limit(sp.limit(forms["ota"], R_in, 0), R_fb, 0))
    # the summing node and the output held: kT/(C_1 + C_b) on the bottom plate
    held = sp.factor(sp.limit(sp.limit(4 * k_t / R_in * forms["sw_in"], g_m, sp.oo), R_fb, 0))
    return [("the ota with ideal switches (R_in, then R_fb to 0)", ideal_ota),
            ("4kT/R_in of the input switch, g_m to infinity, then R_fb to 0", held)]


def common_form(forms):
    """(D, {name: N}) with every form N/(4 C_1^2 D), N and D polynomials."""
    denominator = sp.expand(sp.denom(sp.together(forms["sw_in"])) / 4)
    numerators = {}
    for name, form in forms.items():
        numerator = sp.factor(sp.cancel(form * 4 * C_1 ** 2 * denominator))
        if sp.denom(sp.together(numerator)) != 1:
            raise RuntimeError(f"F_{name} does not share the denominator 4 C_1^2 D")
        numerators[name] = numerator
    return sp.collect(denominator, g_m), numerators


def module_text(forms, limit_rows, digest):
    denominator, numerators = common_form(forms)
    lines = [
        '"""Closed forms of the noise that phase 1 of scia leaves on each summing node.',
        "",
        "Written by `python3 -m celvo.equations.derive_sampled_noise`; edit that script, not this",
        "file. Each function gives the variance of Q/C_1 on one side per unit of one-sided",
        "density of its source (V^2/Hz for the ota's input noise, A^2/Hz for a switch's noise",
        "current), in SI units. The network and its symbols are in the generator's docstring.",
        "Each form is NUMERATORS[name] / (4 C_1^2 DENOMINATOR), as the budget's page prints it.",
        '"""',
        "",
        f'GENERATOR_SHA256 = "{digest}"',
        "",
        f'DENOMINATOR = "{sp.sstr(denominator)}"',
        "",
        "NUMERATORS = {",
    ]
    for name, _, _ in SOURCES:
        lines.append(f'    "{name}": "{sp.sstr(numerators[name])}",')
    lines += ["}", "", "# limits of the forms that sympy takes, each as (what, value)", "LIMITS = ["]
    for label, value in limit_rows:
        lines.append(f'    ("{label}", "{value}"),')
    lines.append("]")
    args = ", ".join(str(a) for a in ARGUMENTS)
    for name, source, unit in SOURCES:
        lines += ["", "", f"def {name}_per_density({args}):",
                  f'    """Variance of Q/C_1 per {unit} of {source}."""',
                  f"    return {sp.pycode(forms[name])}"]
    return "\n".join(lines) + "\n"


def wrap(text, width=95):
    """Break a long expression at its spaces, each line of at most WIDTH characters."""
    return "\n".join(textwrap.wrap(text, width=width, break_on_hyphens=False,
                                   subsequent_indent="    "))


def page_block(denominator, numerators, limit_rows):
    """The markdown between the page's markers, from the module's strings."""
    out = [BEGIN, "", "```"]
    for name, source, unit in SOURCES:
        out.append(f"# variance of Q/C_1 per {unit} of {source}")
        out.append(wrap(f"F_{name} = ({numerators[name]}) / (4*C_1**2*D)"))
        out.append("")
    out.append("# the common denominator")
    out.append(wrap(f"D = {denominator}"))
    out.append("")
    out.append("# limits that sympy takes of the forms")
    for label, value in limit_rows:
        out.append(f"# {label}")
        out.append(wrap(value))
    out += ["```", "", END]
    return "\n".join(out)


def generator_digest():
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def replace_block(page_text, block):
    if page_text.count(BEGIN) != 1 or page_text.count(END) != 1:
        raise SystemExit(f"{PAGE}: the markers of the written block are missing or repeated")
    head, rest = page_text.split(BEGIN)
    _, tail = rest.split(END)
    return head + block + tail


def main():
    forms = {name: variance_per_density(column) for column, (name, _, _) in enumerate(SOURCES)}
    limit_rows = [(label, sp.sstr(value)) for label, value in limits(forms)]
    MODULE.write_text(module_text(forms, limit_rows, generator_digest()))
    denominator, numerators = common_form(forms)
    block = page_block(sp.sstr(denominator), {k: sp.sstr(v) for k, v in numerators.items()},
                       limit_rows)
    PAGE.write_text(replace_block(PAGE.read_text(), block))
    print(MODULE)
    print(PAGE)


if __name__ == "__main__":
    # sympy's solve visits its terms in the order of Python's string hashes: one run took over
    # six minutes where three fixed seeds took 86 to 91 s, so the seed is fixed for a repeatable
    # run
    if os.environ.get("PYTHONHASHSEED") != "0":
        os.execve(sys.executable, [sys.executable, "-m", "celvo.equations.derive_sampled_noise"],
                  dict(os.environ, PYTHONHASHSEED="0"))
    sys.exit(main())
