"""ibtessa.plots: the quick op-amp Bode plots are written, are real ~600x400 PNGs under 100 kB, and
carry a curve (not only axes/labels): inside the magnitude axes a dark trace crosses most columns."""
import numpy as np

from ibtessa import plots


def _trace_coverage(img) -> float:
    """Fraction of the columns inside the upper (magnitude) axes that hold a dark pixel."""
    dark = img[:, :, :3].mean(axis=2) < 0.6   # grid lines (light gray, thin) stay above 0.6
    top = dark[: img.shape[0] // 2]
    rows = np.nonzero(top.mean(axis=1) > 0.5)[0]  # spines of the upper axes (first two such rows)
    r0 = rows[0]
    r1 = rows[rows > r0 + 10][0]
    cols = np.nonzero(top[r0 + 2:r1 - 1].mean(axis=0) > 0.9)[0]  # left and right spines
    c0, c1 = cols.min(), cols.max()
    inner = dark[r0 + 3:r1 - 2, c0 + 3:c1 - 2]
    return float(inner.any(axis=0).mean())


def test_opamp_bode_quick(tmp_path):
    import matplotlib.image as mpimg

    paths = plots.opamp_loopgain(quick=True, out=tmp_path)
    assert [p.name for p in paths] == ["opamp_loopgain.png", "opamp_cmfb_loopgain.png"]
    for p in paths:
        raw = p.read_bytes()
        assert raw[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < len(raw) < 100_000, len(raw)
        img = mpimg.imread(p)
        assert img.shape[:2] == (400, 600)
        assert _trace_coverage(img) > 0.9, p


def test_coverage_check_rejects_empty_axes(tmp_path):
    """The curve check must fail on a Bode frame with a legend but no curve."""
    import matplotlib.image as mpimg

    fig, am, ap = plots.bode_axes("empty")
    for a in (am, ap):
        a.plot([1, 1e10], [0, 0], alpha=0)
    am.legend(["tt 27C: fu 49.2 MHz, PM 74°"], fontsize=7, loc="lower left")
    fig.tight_layout()
    p = plots.save(fig, "empty.png", tmp_path)
    assert _trace_coverage(mpimg.imread(p)) < 0.6
