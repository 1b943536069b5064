# ==============================================================================
# trim.py : trim search on the model's test-mode count
# ==============================================================================

import fcntl
import hashlib
import os
import pickle
from pathlib import Path

import filter as bench
import integrator
import measure
import model
import oscillation

REFERENCE_CODE = 16

# The count runs below the small-signal f0 because the integrators and the
# test damping compress at the test amplitude. The target takes off the
# model's own pull at code 16 (counter bench, design notes 1.28), the same
# number that the tester's procedure uses.
PULL_PCT     = -0.145
TARGET_COUNT = oscillation.count_at(bench.F_CENTRE) * (1 + PULL_PCT / 100)

# test-mode transient of the model, timed as the counter: osc_en, 15 us to
# settle, then the 50 us window
T_OSC_EN     = 0.2e-6
T_SETTLE     = 15e-6
T_WINDOW     = 50e-6
T_STOP       = T_OSC_EN + T_SETTLE + T_WINDOW
T_MAX_STEP   = 2e-9

# what a search reads besides its header and netlist
SOURCES      = ("circuits/*.sp", "model/*", "benches/*.py", "build/model/*.osdi")


# ------------------------------------------------------------------------------
# Model count
# ------------------------------------------------------------------------------

def count_deck(values, data):
    body = "\n".join([
        f"vos osc_en 0 pwl(0 0 {T_OSC_EN} 0 {T_OSC_EN + 2e-9} 1.2)",
        "cload outp outn 2p",
        f"xdut 0 0 outp outn osc_en denflf_model {model.run_model.instance(values)}",
    ]) + "\n"
    control = "\n".join([
        "option reltol=1e-4",
        "save xdut.v1p xdut.v1n",
        f"tran 1n {T_STOP:.6g} 0 {T_MAX_STEP:.6g}",
        f"wrdata {data} v(xdut.v1p)-v(xdut.v1n)",
    ])
    return body, control


def model_count(values, folder):
    """Count that the model predicts in test mode, from BP1 over the count window."""
    data = Path(folder).resolve() / "count_tran.txt"
    model.run_model.run_deck(folder, "count_tran", *count_deck(values, data))
    time, (bp1,) = measure.read_tran(data, vectors=1)
    return oscillation.trace_count(time, bp1, T_OSC_EN + T_SETTLE, T_STOP)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def without_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")).encode()


def inputs_key(header, netlist, root=None):
    """Digest of everything that a search reads: its header, netlist and sources.

    Comment lines of the header and netlist are left out, because signoff
    writes the corner's and the bench's names there. The kit's model files
    are not read, so a kit changed in place needs a clean build.
    """
    root = Path(root or bench.ROOT)
    digest = hashlib.sha256()
    sources = sorted(path for pattern in SOURCES for path in root.glob(pattern) if path.is_file())
    texts = [without_comments(header), without_comments(Path(netlist).read_text())]
    texts += [str(path.relative_to(root)).encode() + b"\n" + path.read_bytes() for path in sources]
    for text in texts:
        digest.update(len(text).to_bytes(8, "little") + text)
    return digest.hexdigest()


def run_store(folder):
    """Folder trim/ beside spec/ in the signoff run's output, which signoff empties first."""
    folder = Path(folder).resolve()
    if folder.parent.parent.name != "spec":
        return None
    return folder.parent.parent.parent / "trim"


def search(context, netlist=None, cache=None):
    """The search's result, made once for each set of inputs in a signoff run.

    The trim conditions are 27 C and 1.2 V at every corner, so corners of one
    process and their benches share a search. The first bench to ask makes
    it, under a lock that the others wait on, and the others print where its
    decks are. A bench run outside a signoff run's spec/ folder searches alone.
    """
    cache = cache or run_store(context.folder)
    if cache is None:
        return fresh_search(context, netlist)
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = inputs_key(context.at_trim_conditions(), netlist or context.netlist)
    stored = cache / f"{key}.pickle"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            try:
                folder, found = pickle.loads(stored.read_bytes())
            except Exception as error:
                raise bench.BenchError(f"the stored trim search {stored} cannot be read: {error}") from None
            print(f"note: trim search taken from {folder}, made there on the same inputs")
            return found
        found = fresh_search(context, netlist)
        partial = stored.with_suffix(f".{os.getpid()}")
        partial.write_bytes(pickle.dumps((str(context.folder / "trim"), found)))
        partial.replace(stored)
        return found


def fresh_search(context, netlist=None):
    """Code whose model count at 27 C and 1.2 V is nearest TARGET_COUNT.

    The model is built at code 16 under the trim conditions with the
    corner's process and passives. Every other code scales its unit Gm by
    the integrator's unity frequency there, which moves with Gm alone
    because the capacitance is fixed. The block decks run on netlist if
    given, else on the bench's. Returns the code, the printed figures and
    the trim header with its block figures at code 16.
    """
    trim = model.part(context, "trim", context.at_trim_conditions())
    if netlist is not None:
        trim.netlist = netlist
    reference = model.blocks(trim, REFERENCE_CODE)
    base = model.parameter_set(reference)
    tried = {}

    def values_at(code):
        if code not in tried:
            f_unity = reference["f_unity"]
            if code != REFERENCE_CODE:
                f_unity = integrator.unity_frequency(trim, f"unity_code{code}", trim.header, code)
            tried[code] = base | {"gu": base["gu"] * f_unity / reference["f_unity"]}
        return tried[code]

    counts = {}

    def count_of(code):
        if code not in counts:
            counts[code] = model_count(values_at(code), trim.folder / f"model_code{code}")
        return counts[code]

    code = bench.nearest_code(count_of, TARGET_COUNT)
    fc = model.model_figures(values_at(code), trim.folder / f"model_code{code}")["fc_mhz"]
    figures = {
        "trim_code": code,
        "trim_count_model": counts[code],
        "trim_target_count": TARGET_COUNT,
        "trim_fc_model_27c_mhz": fc,
        "trim_codes_tried": len(counts),
    }
    return code, figures, (trim.header, reference)


def trimmed(context):
    """Forced code (DENFLF_CODE) or the search's, with the search's figures."""
    code = bench.forced_code()
    if code is not None:
        return code, {"trim_code": code}
    code, figures, _ = search(context)
    return code, figures

