pub mod gds;
pub mod spice;

use std::path::Path;

use crate::error::{Error, Result};

/// Writes through a temporary file beside the target, so that a failed run
/// never leaves a partial view.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let fail = |message: String| Error::Write { path: path.to_path_buf(), message };
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| fail(e.to_string()))?;
    }
    let name = path.file_name().ok_or_else(|| fail("no file name".into()))?.to_string_lossy();
    let temporary = path.with_file_name(format!(".{name}.partial"));
    std::fs::write(&temporary, bytes).map_err(|e| fail(e.to_string()))?;
    std::fs::rename(&temporary, path).map_err(|e| fail(e.to_string()))
}
