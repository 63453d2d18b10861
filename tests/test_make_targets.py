import os
import shutil
import subprocess
import tempfile
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "signoff/bunstim.toml"
SIMULATING = ("typ", "corners", "mc", "model", "records", "crossings", "pex", "check")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on the PATH, so the make targets can't be checked")
    return path


def copy_tracked_tree(destination):
    listing = subprocess.run([tool("git"), "ls-files", "-z"], cwd=ROOT, check=True,
                             capture_output=True).stdout.decode()
    for name in filter(None, listing.split("\0")):
        if name.startswith("build/"):
            continue
        source = os.path.join(ROOT, name)
        if not os.path.isfile(source):
            continue
        target = os.path.join(destination, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(source, target)


def layout_paths(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    library = config.get("library", {})
    cells = {name: library.get("layout", "") for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        cells[cell["name"]] = cell.get("layout", cells.get(cell["name"], library.get("layout", "")))
    return sorted(path.replace("{cell}", name) for name, path in cells.items() if path)


def dry_run(folder, target):
    # A clean environment, so that make unit's own MAKEFLAGS and level do not reach the dry run.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run([tool("make"), "--no-print-directory", "-n", target], cwd=folder, capture_output=True,
                            text=True, env=environment)
    if result.returncode != 0:
        raise AssertionError(f"make -n {target} failed:\n{result.stderr}")
    return result.stdout.splitlines()


def position(lines, block):
    # First place where the lines of block follow one another, or -1.
    for start in range(len(lines) - len(block) + 1):
        if lines[start:start + len(block)] == block:
            return start
    return -1


def undrawn(folder, target, paths):
    # Each GDS counts as drawn when its own recipe runs before the target's first signoff command.
    lines = dry_run(folder, target)
    first_signoff = next((index for index, line in enumerate(lines) if "signoff " in line), len(lines))
    missing = []
    for path in paths:
        recipe = dry_run(folder, path)
        if not recipe:
            raise AssertionError(f"make -n {path} prints no recipe")
        start = position(lines, recipe)
        if start < 0 or start > first_signoff:
            missing.append(path)
    return missing


class LayoutKeys(unittest.TestCase):
    def test_reads_cell_and_library_keys(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "config.toml")
            with open(path, "w") as handle:
                handle.write('[library]\ncells = ["a", "b", "c"]\nlayout = "gds/{cell}.gds"\n'
                             '[[cell]]\nname = "b"\nlayout = ""\n'
                             '[[cell]]\nname = "c"\nlayout = "other/c.gds"\n')
            self.assertEqual(layout_paths(path), ["gds/a.gds", "other/c.gds"])

    def test_cell_keys_without_library_template(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "config.toml")
            with open(path, "w") as handle:
                handle.write('[library]\ncells = ["a", "b"]\n[[cell]]\nname = "b"\nlayout = "gds/b.gds"\n')
            self.assertEqual(layout_paths(path), ["gds/b.gds"])

    def test_garbled_config_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "config.toml")
            with open(path, "w") as handle:
                handle.write("[library\ncells = \n")
            with self.assertRaises(tomllib.TOMLDecodeError):
                layout_paths(path)


class FreshClone(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        copy_tracked_tree(cls.folder.name)
        cls.layouts = layout_paths(os.path.join(cls.folder.name, CONFIG))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_config_names_a_layout(self):
        self.assertTrue(self.layouts, f"{CONFIG} names no layout")

    def test_no_build_folder_copied(self):
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "build")))

    def test_simulating_targets_draw_every_layout(self):
        for target in SIMULATING:
            with self.subTest(target=target):
                self.assertEqual(undrawn(self.folder.name, target, self.layouts), [])

    def test_target_without_layout_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(self.folder.name, folder, dirs_exist_ok=True)
            makefile = os.path.join(folder, "Makefile")
            with open(makefile) as handle:
                text = handle.read()
            self.assertIn("\ntyp: netlist layout\n", text)
            with open(makefile, "w") as handle:
                handle.write(text.replace("\ntyp: netlist layout\n", "\ntyp: netlist\n"))
            self.assertEqual(undrawn(folder, "typ", self.layouts), self.layouts)


if __name__ == "__main__":
    unittest.main()
