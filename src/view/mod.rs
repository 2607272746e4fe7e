// ---------------------------------------------------------------------------
// view/mod.rs    SPICE, GDS and LEF views of a cell
// ---------------------------------------------------------------------------

pub mod gds;
pub mod lef;
pub mod spice;

use std::path::{Path, PathBuf};

use crate::cell::Cell;

/// The three views of one cell, built in memory.
pub struct Views {
    pub files: Vec<(PathBuf, Vec<u8>)>,
}

impl Views {
    /// SPICE and LEF go under `text_root` (the committed copies when that is
    /// the project's root), GDS under `gds_root`.
    pub fn build(cell: &dyn Cell, source: &str, text_root: &Path, gds_root: &Path) -> Result<Views, String> {
        let layout = cell.layout()?;
        let name = cell.name();
        Ok(Views {
            files: vec![
                (text_root.join("cells").join(format!("{name}.spice")), spice::write(cell, source).into_bytes()),
                (text_root.join("lef").join(format!("{name}.lef")), lef::write(cell, &layout, source)?.into_bytes()),
                (gds_root.join(format!("{name}.gds")), gds::write(name, &layout)?),
            ],
        })
    }

    /// Writes every view beside its target first and renames them into place
    /// only when all were written, so a failure leaves no partial view.
    pub fn write(&self) -> Result<(), String> {
        let mut staged = Vec::new();
        let result = self.files.iter().try_for_each(|(path, bytes)| {
            let folder = path.parent().expect("views live in a folder");
            std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
            let temporary = path.with_extension("partial");
            staged.push((temporary.clone(), path.clone()));
            std::fs::write(&temporary, bytes).map_err(|error| format!("{}: {error}", temporary.display()))
        });
        let result = result.and_then(|()| {
            staged.iter().try_for_each(|(temporary, path)| {
                std::fs::rename(temporary, path).map_err(|error| format!("{}: {error}", path.display()))
            })
        });
        if result.is_err() {
            for (temporary, _) in &staged {
                let _ = std::fs::remove_file(temporary);
            }
        }
        result
    }
}
