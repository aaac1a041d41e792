import multiprocessing
import os

import pytest

from sim import stage_cache

FOLDERS = ("model", "benches", "sim", "tb", "rtl")
FILES = ["cells/rx_lane.sp"]
NETLIST = "* The cells of bench model\n.subckt ctle a b\nr1 a b 1k\n.ends\n"
HEADER = "* tt\n.param vdd=1.8\n"
ARGUMENTS = {"vdd": 1.8, "corner": "tt"}


@pytest.fixture
def tree(tmp_path):
    for folder in FOLDERS:
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "source.txt").write_text(f"{folder} as written\n")
    (tmp_path / "benches" / "channel.sp").write_text(".subckt channel a b c d\n.ends\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "rx_lane.sp").write_text(".subckt rx_lane a\n.ends\n")
    return tmp_path


def key(root, netlist=NETLIST, header=HEADER, arguments=ARGUMENTS):
    return stage_cache.stage_key(netlist, header, arguments, str(root), FOLDERS, FILES)


def test_every_input_gives_a_new_key(tree):
    first = key(tree)
    assert key(tree) == first
    changed = {
        key(tree, netlist=NETLIST.replace("1k", "1.1k")),
        key(tree, header=HEADER.replace("1.8", "1.71")),
        key(tree, arguments={"vdd": 1.8, "corner": "ss"}),
        key(tree, arguments={"vdd": 1.71, "corner": "tt"}),
    }
    for path in [f"{folder}/source.txt" for folder in FOLDERS] + ["benches/channel.sp"] + FILES:
        original = (tree / path).read_text()
        (tree / path).write_text(original + "* one more line\n")
        changed.add(key(tree))
        (tree / path).write_text(original)
    (tree / "model" / "new.py").write_text("")
    changed.add(key(tree))
    assert first not in changed and len(changed) == 4 + len(FOLDERS) + 2 + 1


def test_bench_name_in_a_comment_keeps_the_key(tree):
    assert key(tree, netlist=NETLIST.replace("bench model", "bench lane")) == key(tree)


def test_missing_source_folder_fails(tree):
    os.rename(tree / "rtl", tree / "rtl_moved")
    with pytest.raises(stage_cache.CacheError):
        key(tree)


def test_missing_listed_file_fails(tree):
    os.remove(tree / FILES[0])
    with pytest.raises(OSError):
        key(tree)


def test_entry_is_stored_then_read(tmp_path):
    calls = []
    value, read = stage_cache.cached(str(tmp_path), "k1", lambda: calls.append(1) or {"eye": 391.1})
    assert (value, read) == ({"eye": 391.1}, False)
    value, read = stage_cache.cached(str(tmp_path), "k1", lambda: calls.append(1) or {"eye": 0.0})
    assert (value, read) == ({"eye": 391.1}, True)
    assert len(calls) == 1


@pytest.mark.parametrize("damage", ["truncate", "flip", "other_key", "empty"])
def test_damaged_entry_is_computed_again(tmp_path, damage):
    stage_cache.cached(str(tmp_path), "k1", lambda: {"eye": 391.1})
    path = tmp_path / "k1.json"
    data = path.read_bytes()
    if damage == "truncate":
        path.write_bytes(data[:-5])
    elif damage == "flip":
        path.write_bytes(data.replace(b"391.1", b"391.2"))
    elif damage == "other_key":
        stage_cache.store(str(path), "k2", {"eye": 391.1})
    else:
        path.write_bytes(b"")
    notes = []
    value, read = stage_cache.cached(str(tmp_path), "k1", lambda: {"eye": 12.0}, notes.append)
    assert (value, read) == ({"eye": 12.0}, False)
    assert notes and "damaged" in notes[-1]
    assert stage_cache.load(str(path), "k1") == {"eye": 12.0}


def compute_once(folder, counter, ready, result):
    def compute():
        with open(counter, "a") as handle:
            handle.write("computed\n")
        return {"pid": os.getpid()}

    ready.set()
    value, read = stage_cache.cached(folder, "shared", compute)
    result.put((value["pid"], read))


def test_second_process_waits_for_the_first_and_reads(tmp_path):
    import fcntl

    folder = str(tmp_path)
    counter = str(tmp_path / "counter")
    # a forked child would share this process's hold on the lock, so it is spawned
    context = multiprocessing.get_context("spawn")
    ready, result = context.Event(), context.Queue()
    # this process holds the lock while the child asks for the entry
    lock = open(os.path.join(folder, "shared.json.lock"), "a")
    fcntl.flock(lock, fcntl.LOCK_EX)
    child = context.Process(target=compute_once, args=(folder, counter, ready, result))
    child.start()
    assert ready.wait(60)
    child.join(1.0)
    assert child.is_alive()
    stage_cache.store(os.path.join(folder, "shared.json"), "shared", {"pid": os.getpid()})
    lock.close()
    child.join(60)
    assert result.get(timeout=60) == (os.getpid(), True)
    assert not os.path.exists(counter)


def test_two_processes_started_together_compute_once(tmp_path):
    folder = str(tmp_path)
    counter = str(tmp_path / "counter")
    context = multiprocessing.get_context("fork")
    ready, result = context.Event(), context.Queue()
    children = [context.Process(target=compute_once, args=(folder, counter, ready, result))
                for _ in range(2)]
    for child in children:
        child.start()
    for child in children:
        child.join(60)
    answers = sorted((result.get(timeout=60) for _ in children), key=lambda answer: answer[1])
    assert [read for _, read in answers] == [False, True]
    assert answers[0][0] == answers[1][0]
    with open(counter) as handle:
        assert handle.read() == "computed\n"


def test_entry_keeps_the_order_of_its_figures(tmp_path):
    figures = {"spec_eye_mv": 391.1, "main_mv": 246.2, "cpu_s": 1.0}
    value, _ = stage_cache.cached(str(tmp_path), "k1", lambda: figures)
    value, read = stage_cache.cached(str(tmp_path), "k1", lambda: {})
    assert read and list(value) == list(figures)
