"""Unpacks one commit of the project into a study folder."""

import shutil
import subprocess


def checkout(root, commit, tree):
    """tree emptied, then filled with the files of commit as git archive gives them."""
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], cwd=root, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    return tree
