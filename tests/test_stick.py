from arden.layout.stick import Device, breaks, euler_trails, stick


def inverter():
    return [Device("mn", "n", "Y", "A", "VSS", 0.74), Device("mp", "p", "Y", "A", "VDD", 1.0)]


def test_inverter():
    columns = stick(inverter())
    assert [c.kind for c in columns] == ["sd", "gate", "sd"]
    assert columns[0].nmos == "VSS" and columns[0].pmos == "VDD"
    assert columns[2].nmos == "Y" and columns[2].pmos == "Y"


def test_nand2_series_devices_share_diffusion():
    devices = [
        Device("na", "n", "Y", "A", "x", 0.74),
        Device("nb", "n", "x", "B", "VSS", 0.74),
        Device("pa", "p", "Y", "A", "VDD", 1.0),
        Device("pb", "p", "Y", "B", "VDD", 1.0),
    ]
    columns = stick(devices)
    assert breaks(columns) == 0
    assert [c.kind for c in columns] == ["sd", "gate", "sd", "gate", "sd"]
    assert columns[2].nmos == "x"
    gates = [c for c in columns if c.kind == "gate"]
    assert all(c.nmos.gate == c.pmos.gate for c in gates)


def test_transmission_gate_pair():
    devices = [Device("n", "n", "Z", "C", "D", 0.5), Device("p", "p", "Z", "CB", "D", 0.5)]
    columns = stick(devices)
    assert breaks(columns) == 0
    assert {columns[0].nmos, columns[2].nmos} == {"D", "Z"}
    assert columns[0].nmos == columns[0].pmos


def test_no_single_euler_path_gives_a_break():
    devices = [
        Device("n1", "n", "a", "g1", "VSS", 0.5),
        Device("n2", "n", "b", "g2", "VSS", 0.5),
        Device("n3", "n", "c", "g3", "VSS", 0.5),
    ]
    trails = euler_trails(devices)
    assert len(trails) == 2
    assert breaks(stick(devices)) >= 1


def test_walk_is_not_stranded_behind_a_bridge():
    # VSS-x twice, a bridge VSS-y, then y-z twice: one strip VSS-x-VSS-y-z-y holds every device
    devices = [
        Device("n1", "n", "x", "g1", "VSS", 0.5),
        Device("n2", "n", "x", "g2", "VSS", 0.5),
        Device("n3", "n", "y", "g3", "VSS", 0.5),
        Device("n4", "n", "z", "g4", "y", 0.5),
        Device("n5", "n", "z", "g5", "y", 0.5),
    ]
    trails = euler_trails(devices, order=["VSS"])
    assert len(trails) == 1
    assert sorted(step[0].name for step in trails[0]) == ["n1", "n2", "n3", "n4", "n5"]


def test_trails_are_unbroken_and_use_each_device_once():
    devices = [Device(f"n{i}", "n", f"a{i % 3}", f"g{i}", f"a{(i + 1) % 4}", 0.5) for i in range(7)]
    trails = euler_trails(devices)
    names = [step[0].name for trail in trails for step in trail]
    assert sorted(names) == sorted(d.name for d in devices)
    for trail in trails:
        for (_, _, right), (_, left, _) in zip(trail, trail[1:]):
            assert right == left
