import re

import pytest

from conftest import ROOT

BENCHES = ROOT / "xschem" / "benches"
NETLISTS = ROOT / "build" / "netlist"
BUILT = ROOT / "build" / "benches"
NODE = re.compile(r"v\(([^)]+)\)=")


def named(path):
    """Every net that the .nodeset lines of a file name, in order."""
    names = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(".nodeset"):
            found = NODE.findall(line)
            if not found or len(found) != line.count("="):
                raise ValueError(f"line {number} of {path.name} is not a list of v(net)=value: {line!r}")
            names += found
        elif line.strip() and not line.startswith("*"):
            raise ValueError(f"line {number} of {path.name} is neither a comment nor a .nodeset: {line!r}")
    return names


def nets(path, cell):
    """The nets of a cell's .subckt in a netlist, lower case, ports included."""
    text = path.read_text()
    match = re.search(rf"(?mis)^\.subckt {cell} (.*?)$(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"{path} holds no .subckt {cell}")
    found = set(match.group(1).lower().split())
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            found.update(word.lower() for word in words[1:] if "=" not in word)
    return found


def top_nets(path):
    """The nets that the top level of a bench deck names on its instances and sources."""
    text = re.sub(r"(?mis)^\.subckt .*?^\.ends\b", "", path.read_text())
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xvie" and not words[0].startswith("."):
            found.update(word.lower() for word in words[1:3])
    return found


def unknown(names, prefixes, top):
    """Names of a nodeset file that no cell or bench has, each with its prefix."""
    missing = []
    for name in names:
        prefix, _, net = name.lower().rpartition(".")
        if prefix and (prefix not in prefixes or net not in prefixes[prefix]):
            missing.append(name)
        if not prefix and name.lower() not in top:
            missing.append(name)
    return missing


@pytest.fixture(scope="module")
def cells():
    for name in ("bias", "vtoi"):
        if not (NETLISTS / f"{name}.spice").is_file() or not (BUILT / f"{name}.spice").is_file():
            pytest.fail(f"build/netlist/{name}.spice or build/benches/{name}.spice is missing; run make first")
    return {"xbias": nets(NETLISTS / "bias.spice", "bias"), "xdut": nets(NETLISTS / "vtoi.spice", "vtoi")}


def test_bias_start_values_name_the_bias_nets(cells):
    names = named(BENCHES / "bias_nodeset.spice")
    assert len(names) == 45
    assert unknown(names, {"xbias": cells["xbias"]}, top_nets(BUILT / "bias.spice")) == []


def test_vtoi_start_values_name_the_vtoi_nets(cells):
    names = named(BENCHES / "vtoi_nodeset.spice")
    assert unknown(names, {"xdut": cells["xdut"]}, top_nets(BUILT / "vtoi.spice")) == []


def test_a_renamed_net_is_found(cells, tmp_path):
    path = tmp_path / "stale.spice"
    path.write_text("* stale\n.nodeset v(xbias.pa)={vdd-0.874} v(xbias.nb)=0.64 v(ibias)=0.7\n")
    assert unknown(named(path), {"xbias": cells["xbias"]}, {"iref"}) == ["xbias.nb", "ibias"]


@pytest.mark.parametrize("line", [".nodeset v(xbias.pa)", ".option reltol=1e-5", ".nodeset xbias.pa=1"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(f"* garbled\n{line}\n")
    with pytest.raises(ValueError):
        named(path)


def test_every_bench_that_includes_them_names_them_by_root():
    including = [path.name for path in BENCHES.glob("*.sch") if "nodeset.spice" in path.read_text()]
    assert sorted(including) == ["bias.sch", "bias_mismatch.sch", "vtoi.sch", "vtoi_mismatch.sch", "vtoi_startup.sch"]
    for name in including:
        for line in (BENCHES / name).read_text().splitlines():
            if "nodeset.spice" in line:
                assert re.fullmatch(r"\.include \$ROOT/xschem/benches/(bias|vtoi)_nodeset\.spice", line)
