"""Unpacks one commit of the project into a study folder."""

import argparse
import shutil
import subprocess
import tomllib

ONE_THREAD = "set num_threads=1"


def checkout(root, commit, tree):
    """tree emptied, then filled with the files of commit as git archive gives them."""
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], cwd=root, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    return tree


def one_thread(config):
    """Give a copy's sign-off configuration the init line that holds ngspice to one thread, if it lacks it.

    Older commits, such as the write study's, have no [spice] table.
    """
    text = config.read_text()
    spice = tomllib.loads(text).get("spice")
    if spice is None:
        config.write_text(f'{text.rstrip()}\n\n[spice]\ninit = ["{ONE_THREAD}"]\n')
    elif ONE_THREAD not in spice.get("init", []):
        raise SystemExit(f"{config}: its [spice] table has no init line {ONE_THREAD!r}")


def arguments(description, parts, max_jobs, report):
    """A study's command line: the parts to run, how many runs at a time, or only the report."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("parts", nargs="*", help=f"parts to run, of {', '.join(parts)} (default all of them)")
    parser.add_argument("-j", "--jobs", type=int, default=max_jobs, help=f"runs at a time, 1 to {max_jobs}")
    parser.add_argument("--report", action="store_true", help=f"only rewrite {report} from the kept results")
    given = parser.parse_args()
    if not 1 <= given.jobs <= max_jobs:
        parser.error(f"-j {given.jobs}: from 1 to {max_jobs}")
    unknown = [part for part in given.parts if part not in parts]
    if unknown:
        parser.error(f"no part {', '.join(unknown)}")
    return parser, given

