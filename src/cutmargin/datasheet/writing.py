# ============================================================================
#  writing.py   datasheet written and checked against the committed one
# ============================================================================

import re
import shutil
import tempfile
from pathlib import Path

from cutmargin import compare
from cutmargin.datasheet.common import CHECK_OUT, OUTPUT, PLOTS, DatasheetError
from cutmargin.datasheet.plots import draw_plots
from cutmargin.datasheet.sheet import collect
from cutmargin.datasheet.text import render_text

# Lines that carry a run's commit or date; the check compares everything else.
VOLATILE = re.compile(r"^(:(?:Commit|Date):)\s.*$")


def generate(root, text_path, plot_folder, commit=None):
    """Write the datasheet and its plots; an interrupted run leaves the old ones."""
    root = Path(root)
    sheet = collect(root, commit)
    text_path, plot_folder = Path(text_path), Path(plot_folder)
    text_path.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".plots-", dir=text_path.parent))
    scratch.chmod(0o755)
    try:
        names = draw_plots(sheet, root, scratch)
        text = render_text(sheet)
        if plot_folder.exists():
            shutil.rmtree(plot_folder)
        scratch.rename(plot_folder)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    partial = text_path.with_name(text_path.name + ".partial")
    partial.write_text(text)
    partial.replace(text_path)
    return text, names


def masked(text):
    return [VOLATILE.sub(r"\1 (run)", line) for line in text.splitlines()]


def differences(committed_text, fresh_text, committed_plots, fresh_plots,
                committed_name=str(OUTPUT), fresh_name=str(CHECK_OUT / OUTPUT.name)):
    """Diff lines of the text beyond commit, date and the last digit of a model figure, and the
    plots that differ."""
    found, _ = compare.differences(masked(committed_text), masked(fresh_text), compare.datasheet_figures,
                                   committed_name, fresh_name)
    committed_plots, fresh_plots = Path(committed_plots), Path(fresh_plots)
    old = {path.name for path in committed_plots.glob("*.png")} if committed_plots.is_dir() else set()
    new = {path.name for path in fresh_plots.glob("*.png")}
    for name in sorted(old | new):
        if name not in old:
            found.append(f"{committed_plots / name}: missing, the run draws it")
        elif name not in new:
            found.append(f"{committed_plots / name}: the run draws no such plot")
        elif (committed_plots / name).read_bytes() != (fresh_plots / name).read_bytes():
            found.append(f"{committed_plots / name}: differs from the plot of the run")
    return found


def check(root, commit=None, report=print):
    """Regenerate into build/datasheet and compare with the committed datasheet."""
    root = Path(root)
    committed = root / OUTPUT
    if not committed.is_file():
        raise DatasheetError(f"{OUTPUT}: no such file; run make datasheet and commit it")
    fresh_text, _ = generate(root, root / CHECK_OUT / OUTPUT.name, root / CHECK_OUT / "plots", commit)
    found = differences(committed.read_text(), fresh_text, root / PLOTS, root / CHECK_OUT / "plots")
    for line in found:
        report(line)
    if found:
        raise DatasheetError(f"{OUTPUT} and its plots differ from the run beyond its commit, its date and "
                             "the last digit of a model figure; run make datasheet and commit the result")
    return found
