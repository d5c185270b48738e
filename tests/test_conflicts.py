import subprocess

import pytest

from nartune import conflicts


def test_separator_between_sides_is_found():
    text = "a\n<<<<<<< HEAD\nb\n=======\nc\n>>>>>>> helper\nd\n"
    assert conflicts.markers(text) == [2, 4, 6]


def test_lone_separator_after_a_paragraph_is_found():
    assert conflicts.markers("Some paragraph text.\n=======\nNext title\n----------\n") == [2]


def test_seven_letter_title_rules_are_not_markers():
    assert conflicts.markers("Results\n=======\n\ntext\n") == []
    assert conflicts.markers("=======\nSummary\n=======\n") == []


def test_longer_rule_and_marker_text_inside_a_line_are_not_markers():
    assert conflicts.markers("Datasheet\n=========\nuse <<<<<<< in prose\n") == []


def test_scan_skips_binary_and_reports_text(tmp_path):
    (tmp_path / "plot.png").write_bytes(b"\x89PNG\0\n=======\n")
    (tmp_path / "notes.rst").write_text("text\n=======\nmore\n")
    hits = conflicts.scan([tmp_path / "plot.png", tmp_path / "notes.rst"])
    assert hits == [(tmp_path / "notes.rst", 2)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        conflicts.scan([tmp_path / "absent.rst"])


def test_main_fails_outside_a_repository(tmp_path):
    assert conflicts.main(["--root", str(tmp_path)]) == 1


def test_main_passes_a_clean_repository_and_fails_a_marker(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "notes.rst").write_text("Results\n=======\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "notes.rst"], check=True)
    assert conflicts.main(["--root", str(tmp_path)]) == 0
    (tmp_path / "notes.rst").write_text("text\n=======\n")
    assert conflicts.main(["--root", str(tmp_path)]) == 1
