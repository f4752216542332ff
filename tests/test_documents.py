# ----------------------------------------------------------------------------
# test_documents.py    Render every document under doc/ with docutils
# ----------------------------------------------------------------------------

import glob
import io
import os
import re
import unittest

import docutils.core
import docutils.utils

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
CASES = os.path.join(ROOT, "tests", "cases", "documents")


class DocumentError(Exception):
    pass


# ============================================================================
# Rendering
# ============================================================================

# Stops at the first warning, as 'python3 -m docutils --halt=warning' does
def render(path):
    try:
        with open(path, encoding="utf-8") as handle:
            source = handle.read()
    except OSError as error:
        raise DocumentError("%s: %s" % (path, error)) from error
    messages = io.StringIO()
    settings = {"halt_level": 2, "report_level": 2, "warning_stream": messages,
                "traceback": True, "output_encoding": "unicode"}
    try:
        doctree = docutils.core.publish_doctree(source, source_path=path,
                                                settings_overrides=settings)
    except docutils.utils.SystemMessage as error:
        raise DocumentError("%s: %s" % (path, error)) from error
    if messages.getvalue():
        raise DocumentError("%s: %s" % (path, messages.getvalue()))
    return doctree


def section_titles(doctree):
    return [section.next_node(docutils.nodes.title).astext()
            for section in doctree.findall(docutils.nodes.section)]


# ============================================================================
# Project documents
# ============================================================================

class ProjectDocumentTest(unittest.TestCase):

    def test_every_document_renders(self):
        paths = sorted(glob.glob(os.path.join(DOC, "**", "*.rst"), recursive=True))
        self.assertGreaterEqual(len(paths), 3)
        for path in paths:
            with self.subTest(document=os.path.relpath(path, ROOT)):
                render(path)

    # A title swallowed by a stray rule drops its number from the sequence
    def test_design_notes_numbered_without_gaps(self):
        doctree = render(os.path.join(DOC, "design_notes.rst"))
        numbers = [int(match.group(1)) for match in
                   (re.match(r"(\d+)\. ", title) for title in section_titles(doctree))
                   if match]
        self.assertGreaterEqual(len(numbers), 25)
        self.assertEqual(numbers, list(range(1, len(numbers) + 1)))


# ============================================================================
# Planted cases
# ============================================================================

class PlantedCaseTest(unittest.TestCase):

    def test_short_underline_fails(self):
        with self.assertRaisesRegex(DocumentError, "underline too short"):
            render(os.path.join(CASES, "short_underline.rst"))

    def test_merge_marker_fails(self):
        with self.assertRaises(DocumentError):
            render(os.path.join(CASES, "merge_marker.rst"))

    def test_missing_file_fails(self):
        with self.assertRaises(DocumentError):
            render(os.path.join(CASES, "missing.rst"))

    def test_numbered_titles_are_read(self):
        doctree = render(os.path.join(CASES, "clean.rst"))
        self.assertEqual(section_titles(doctree), ["1. First note", "2. Second note"])


if __name__ == "__main__":
    unittest.main()
